// haburst cells: functional models.  Written by haburst.verilog; do not edit.
// Delays (ns) from hb_typ_1p20V_25C.lib at input slew 0.174 ns and
// load 0.0648 pF (the mid table point).
`timescale 1ns/1ps
`celldefine
module hb_tinv_2 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.292, 0.221);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.357, 0.217, 0.051, 0.357, 0.232, 0.217);
  endspecify
endmodule
`endcelldefine

`celldefine
module hb_tinv_4 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.188, 0.154);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.293, 0.150, 0.070, 0.293, 0.284, 0.150);
  endspecify
endmodule
`endcelldefine

`celldefine
module hb_tinv_8 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.136, 0.116);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.306, 0.113, 0.106, 0.306, 0.399, 0.113);
  endspecify
endmodule
`endcelldefine
