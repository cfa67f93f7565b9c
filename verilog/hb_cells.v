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
    (A => Y) = (0.292, 0.220);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.371, 0.364, 0.299, 0.371, 0.241, 0.364);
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
    (A => Y) = (0.189, 0.154);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.305, 0.384, 0.391, 0.305, 0.293, 0.384);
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
    (EN => Y) = (0.315, 0.504, 0.584, 0.315, 0.409, 0.504);
  endspecify
endmodule
`endcelldefine
