// Two ADD3 wrappers in the form that sbd/block.py writes, the generated side of every small case.
module two_wrappers (req, rn, add3_0_ack, add3_0_pc, add3_0_ck, add3_1_ack, add3_1_pc, add3_1_ck);
  input req;
  input rn;
  input add3_0_ack;
  output add3_0_pc;
  output add3_0_ck;
  input add3_1_ack;
  output add3_1_pc;
  output add3_1_ck;
  wire add3_0_req;
  wire add3_1_req;
  sg13g2_buf_4 add3_0_req_buffer (.A(req), .X(add3_0_req));
  sbd_pc_1 add3_0_sbd_pc (.REQ(add3_0_req), .ACK(add3_0_ack), .RN(rn), .PC(add3_0_pc));
  sbd_mdelay4_1 add3_0_mdelay (.A(add3_0_req), .Z(add3_0_ck));
  sg13g2_buf_4 add3_1_req_buffer (.A(req), .X(add3_1_req));
  sbd_pc_1 add3_1_sbd_pc (.REQ(add3_1_req), .ACK(add3_1_ack), .RN(rn), .PC(add3_1_pc));
  sbd_mdelay4_1 add3_1_mdelay (.A(add3_1_req), .Z(add3_1_ck));
endmodule
