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
    (A => Y) = (0.281, 0.223);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.295, 0.207, 0.039, 0.295, 0.192, 0.207);
  endspecify
endmodule
`endcelldefine
