// The two wrappers with their nets renamed, as an escaped name, a bus bit and an assign, which is no difference.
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

 wire \add3_0/req ;
 wire [1:0] req_bus;
 wire add3_0_delay; /* the mdelay output, through an assign */

 assign add3_0_ck = add3_0_delay;

 sbd_mdelay4_1 add3_0_mdelay (.A(\add3_0/req ),
    .Z(add3_0_delay));
 sg13g2_buf_4 add3_0_req_buffer (.X(\add3_0/req ),
    .A(req));
 sbd_pc_1 add3_0_sbd_pc (.REQ(\add3_0/req ),
    .ACK(add3_0_ack),
    .RN(rn),
    .PC(add3_0_pc));
 sbd_mdelay4_1 add3_1_mdelay (.A(req_bus[1]),
    .Z(add3_1_ck));
 sg13g2_buf_4 add3_1_req_buffer (.X(req_bus[1]),
    .A(req));
 sbd_pc_1 add3_1_sbd_pc (.REQ(req_bus[1]),
    .ACK(add3_1_ack),
    .RN(rn),
    .PC(add3_1_pc));
endmodule
