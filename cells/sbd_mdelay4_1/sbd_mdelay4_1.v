// MDelay fast-reset chain whose output Z rises late and falls early after A.
`timescale 1ns / 1ps

module sbd_mdelay4_1 (A, Z);
  input A;
  output Z;

  buf (Z, A);

  specify
    // LIBERTY DELAYS tt_1p20V_25C, SLEW 0.0966 NS, LOAD 0.0234 PF
    (A => Z) = (0.438, 0.107);
    $width(posedge A, 0.414815);
    $width(negedge A, 0.0805556);
    // END OF LIBERTY DELAYS
  endspecify
endmodule
