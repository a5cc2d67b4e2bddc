// Test case of a model with Liberty delays between markers.
`timescale 1ns / 1ps

module case_pc_1 (REQ, ACK, RN, PC);
  input REQ;
  input ACK;
  input RN;
  output PC;

  reg state;

  always @(REQ or ACK or RN)
    if (!RN || ACK)
      state = 1'b0;
    else if (REQ)
      state = 1'b1;

  buf (PC, state);

  specify
    // LIBERTY DELAYS
    if (!ACK && RN) (REQ => PC) = 0.001;
    if (RN) (ACK => PC) = (0.002, 0.003);
    if (!ACK) (RN => PC) = (0.004, 0.005);
    // END OF LIBERTY DELAYS
  endspecify
endmodule
