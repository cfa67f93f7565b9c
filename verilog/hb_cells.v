// haburst cells: functional models.  Written by haburst.verilog; do not edit.
// Delays (ns) from hb_typ_1p20V_25C.lib, cell hb_tinv_2, at input slew 0.174 ns and
// load 0.0648 pF (the mid table point).
`timescale 1ns/1ps

`celldefine
module hb_tinv_2 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A when EN = 1, Hi-Z when EN = 0
  notif1 (Y, A, EN);

  specify
    // A -> Y (negative unate): (rise, fall)
    (A => Y) = (0.292, 0.231);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.313, 0.212, 0.042, 0.313, 0.202, 0.212);
  endspecify
endmodule
`endcelldefine
