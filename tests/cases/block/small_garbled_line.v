// The two wrappers as the flow would write them with one line cut short, which must fail on line 33.
module two_wrappers (add3_0_ack,
    add3_0_ck,
    add3_0_pc,
    add3_1_ack,
    add3_1_ck,
    add3_1_pc,
    req,
    rn);
 input add3_0_ack;
 output add3_0_ck;
 output add3_0_pc;
 input add3_1_ack;
 output add3_1_ck;
 output add3_1_pc;
 input req;
 input rn;

 wire add3_0_req;
 wire add3_1_req;

 sbd_mdelay4_1 add3_0_mdelay (.A(add3_0_req),
    .Z(add3_0_ck));
 sg13g2_buf_4 add3_0_req_buffer (.X(add3_0_req),
    .A(req));
 sbd_pc_1 add3_0_sbd_pc (.REQ(add3_0_req),
    .ACK(add3_0_ack),
    .RN(rn),
    .PC(add3_0_pc));
 sbd_mdelay4_1 add3_1_mdelay (.A(add3_1_req),
    .Z(add3_1_ck));
 sg13g2_buf_4 add3_1_req_buffer (.X(add3_1_req),
    .A(req;
 sbd_pc_1 add3_1_sbd_pc (.REQ(add3_1_req),
    .ACK(add3_1_ack),
    .RN(rn),
    .PC(add3_1_pc));
endmodule
