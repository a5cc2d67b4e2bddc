// Test case of a flip-flop model with Liberty delays and timing checks between markers.
`timescale 1ns / 1ps

module case_latch_1 (D, CK, Q, LACK);
  input D;
  input CK;
  output Q;
  output LACK;

  reg state;

  always @(posedge CK)
    state <= D;

  buf (Q, state);
  assign LACK = CK & (D == state);

  specify
    // LIBERTY DELAYS
    (posedge CK => (Q : D)) = (0.001, 0.002);
    (CK => LACK) = (0.001, 0.002);
    if (CK && Q) (D => LACK) = (0.001, 0.002);
    if (CK && !Q) (D => LACK) = (0.001, 0.002);
    $setup(posedge D, posedge CK, 0.001);
    $hold(posedge CK, posedge D, 0.001);
    $setuphold(posedge CK, negedge D, 0.001, -0.001);
    // END OF LIBERTY DELAYS
  endspecify
endmodule
