// SBD_PC generalized C-element that raises PC on REQ while ACK is low.
`timescale 1ns / 1ps

module sbd_pc_1 (REQ, ACK, RN, PC);
  input REQ;
  input ACK;
  input RN;
  output PC;

  reg state;

  // CLEAR, LOWER, RAISE
  always @(REQ or ACK or RN)
    if (!RN || ACK)
      state = 1'b0;
    else if (REQ)
      state = 1'b1;

  buf (PC, state);

  specify
    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.0966 NS, LOAD 0.0234 PF
    if (!ACK && RN) (REQ => PC) = 0.189;
    if (RN) (ACK => PC) = (0.241, 0.206);
    if (!ACK) (RN => PC) = (0.202, 0.186);
    $width(posedge REQ, 0.10787);
    $recovery(posedge RN, posedge REQ, 0.0763889);
    $removal(posedge RN, posedge REQ, 0.206481);
    // END OF LIBERTY DELAYS
  endspecify
endmodule
