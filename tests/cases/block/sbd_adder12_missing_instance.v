// A copy of the routed netlist that OpenROAD wrote for sbd_adder12 by make block, kept as a test case, with the instance add3_2_mdelay removed.
module sbd_adder12 (add3_0_ack,
    add3_0_ck,
    add3_0_lack,
    add3_0_pc,
    add3_0_pcdone,
    add3_1_ack,
    add3_1_ck,
    add3_1_lack,
    add3_1_pc,
    add3_1_pcdone,
    add3_2_ack,
    add3_2_ck,
    add3_2_lack,
    add3_2_pc,
    add3_2_pcdone,
    add3_3_ack,
    add3_3_ck,
    add3_3_lack,
    add3_3_pc,
    add3_3_pcdone,
    req,
    rn);
 output add3_0_ack;
 output add3_0_ck;
 input add3_0_lack;
 output add3_0_pc;
 input add3_0_pcdone;
 output add3_1_ack;
 output add3_1_ck;
 input add3_1_lack;
 output add3_1_pc;
 input add3_1_pcdone;
 output add3_2_ack;
 output add3_2_ck;
 input add3_2_lack;
 output add3_2_pc;
 input add3_2_pcdone;
 output add3_3_ack;
 output add3_3_ck;
 input add3_3_lack;
 output add3_3_pc;
 input add3_3_pcdone;
 input req;
 input rn;

 wire add3_0_req;
 wire add3_1_req;
 wire add3_2_req;
 wire add3_3_req;

 sbd_mdelay4_1 add3_0_mdelay (.A(add3_0_req),
    .Z(add3_0_ck));
 sg13g2_buf_4 add3_0_req_buffer (.X(add3_0_req),
    .A(req));
 sbd_ack_1 add3_0_sbd_ack (.LACK(add3_0_lack),
    .REQ(add3_0_req),
    .PCDONE(add3_0_pcdone),
    .RN(rn),
    .ACK(add3_0_ack));
 sbd_pc_1 add3_0_sbd_pc (.REQ(add3_0_req),
    .ACK(add3_0_ack),
    .RN(rn),
    .PC(add3_0_pc));
 sbd_mdelay4_1 add3_1_mdelay (.A(add3_1_req),
    .Z(add3_1_ck));
 sg13g2_buf_4 add3_1_req_buffer (.X(add3_1_req),
    .A(req));
 sbd_ack_1 add3_1_sbd_ack (.LACK(add3_1_lack),
    .REQ(add3_1_req),
    .PCDONE(add3_1_pcdone),
    .RN(rn),
    .ACK(add3_1_ack));
 sbd_pc_1 add3_1_sbd_pc (.REQ(add3_1_req),
    .ACK(add3_1_ack),
    .RN(rn),
    .PC(add3_1_pc));
 sg13g2_buf_4 add3_2_req_buffer (.X(add3_2_req),
    .A(req));
 sbd_ack_1 add3_2_sbd_ack (.LACK(add3_2_lack),
    .REQ(add3_2_req),
    .PCDONE(add3_2_pcdone),
    .RN(rn),
    .ACK(add3_2_ack));
 sbd_pc_1 add3_2_sbd_pc (.REQ(add3_2_req),
    .ACK(add3_2_ack),
    .RN(rn),
    .PC(add3_2_pc));
 sbd_mdelay4_1 add3_3_mdelay (.A(add3_3_req),
    .Z(add3_3_ck));
 sg13g2_buf_4 add3_3_req_buffer (.X(add3_3_req),
    .A(req));
 sbd_ack_1 add3_3_sbd_ack (.LACK(add3_3_lack),
    .REQ(add3_3_req),
    .PCDONE(add3_3_pcdone),
    .RN(rn),
    .ACK(add3_3_ack));
 sbd_pc_1 add3_3_sbd_pc (.REQ(add3_3_req),
    .ACK(add3_3_ack),
    .RN(rn),
    .PC(add3_3_pc));
endmodule
