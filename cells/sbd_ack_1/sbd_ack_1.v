// SBD_ACK generalized C-element that raises ACK on LACK and lowers it once REQ is low and PCDONE high.
`timescale 1ns / 1ps

module sbd_ack_1 (LACK, REQ, PCDONE, RN, ACK);
  input LACK;
  input REQ;
  input PCDONE;
  input RN;
  output ACK;

  reg state;

  // CLEAR, RAISE, LOWER
  always @(LACK or REQ or PCDONE or RN)
    if (!RN)
      state = 1'b0;
    else if (LACK)
      state = 1'b1;
    else if (!REQ && PCDONE)
      state = 1'b0;

  buf (ACK, state);

  specify
    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.0966 NS, LOAD 0.0234 PF
    if (RN) (LACK => ACK) = (0.178, 0.221);
    if (!LACK && PCDONE && RN) (REQ => ACK) = 0.240;
    if (!LACK && !REQ && RN) (PCDONE => ACK) = 0.264;
    if (!LACK) (RN => ACK) = 0.171;
    if (LACK) (RN => ACK) = (0.161, 0.152);
    $recovery(posedge RN, posedge LACK, 0.392593);
    $removal(posedge RN, posedge LACK, 0.0462963);
    // END OF LIBERTY DELAYS
  endspecify
endmodule
