// haburst cells: functional models.  Written by haburst.verilog; do not edit.
// Delays (ns) from hb_typ_1p20V_25C.lib at the mid table point of each cell
// (input slew index_1[2], load index_2[3]).
`timescale 1ns/1ps
`celldefine
// delays at input slew 0.174 ns, load 0.1296 pF
module hb_tinv_2 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.499, 0.356);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.577, 0.498, 0.376, 0.577, 0.326, 0.498);
  endspecify
endmodule
`endcelldefine

`celldefine
// delays at input slew 0.174 ns, load 0.2592 pF
module hb_tinv_4 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.503, 0.358);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.617, 0.591, 0.607, 0.617, 0.522, 0.591);
  endspecify
endmodule
`endcelldefine

`celldefine
// delays at input slew 0.174 ns, load 0.5184 pF
module hb_tinv_8 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.503, 0.358);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.689, 0.769, 1.070, 0.689, 0.914, 0.769);
  endspecify
endmodule
`endcelldefine
