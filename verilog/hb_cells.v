// haburst cells: functional models.  Written by haburst.verilog; do not edit.
// Delays (ns) from hb_typ_1p20V_25C.lib at the mid table point of each cell
// (input slew index_1[2], load index_2[3]).
// Switch cells: switch-level models (tranif1 NMOS, tranif0 PMOS), no delays.
`timescale 1ns/1ps
`celldefine
// switch-level model: no delays (no timing arc)
module hb_swbase (D1, D2, OUTP, OUTN, VS, GR, VDD, VSS);
  input  D1, D2;
  inout  OUTP, OUTN, VS, GR, VDD, VSS;

  // SW3: OUTP -> GR, nmos, conducts when D1
  tranif1 SW3 (OUTP, GR, D1);

  // SW4: OUTN -> GR, nmos, conducts when D2
  tranif1 SW4 (OUTN, GR, D2);
endmodule
`endcelldefine

`celldefine
// switch-level model: no delays (no timing arc)
module hb_swkeep (PAUSE, PAUSE_B, G1, G2, D1, D2, VDD, VSS);
  input  PAUSE, PAUSE_B;
  inout  G1, G2, D1, D2, VDD, VSS;

  // K1: G1 -> VDD, pmos, conducts when !PAUSE_B
  tranif0 K1 (G1, VDD, PAUSE_B);

  // K2: G2 -> VDD, pmos, conducts when !PAUSE_B
  tranif0 K2 (G2, VDD, PAUSE_B);

  // K3: D1 -> VSS, nmos, conducts when PAUSE
  tranif1 K3 (D1, VSS, PAUSE);

  // K4: D2 -> VSS, nmos, conducts when PAUSE
  tranif1 K4 (D2, VSS, PAUSE);
endmodule
`endcelldefine

`celldefine
// switch-level model: no delays (no timing arc)
module hb_swleg_1p0 (D1, D2, C, OUTP, OUTN, VS, GR, VDD, VSS);
  input  D1, D2, C;
  inout  OUTP, OUTN, VS, GR, VDD, VSS;

  // SWP: OUTP -> GR, nmos, conducts when D1 & C
  wire SWP_n1;
  tranif1 SWP_0 (OUTP, SWP_n1, D1);
  tranif1 SWP_1 (SWP_n1, GR, C);

  // SWN: OUTN -> GR, nmos, conducts when D2 & C
  wire SWN_n1;
  tranif1 SWN_0 (OUTN, SWN_n1, D2);
  tranif1 SWN_1 (SWN_n1, GR, C);
endmodule
`endcelldefine

`celldefine
// switch-level model: no delays (no timing arc)
module hb_swleg_1p4 (D1, D2, C, OUTP, OUTN, VS, GR, VDD, VSS);
  input  D1, D2, C;
  inout  OUTP, OUTN, VS, GR, VDD, VSS;

  // SWP: OUTP -> GR, nmos, conducts when D1 & C
  wire SWP_n1;
  tranif1 SWP_0 (OUTP, SWP_n1, D1);
  tranif1 SWP_1 (SWP_n1, GR, C);

  // SWN: OUTN -> GR, nmos, conducts when D2 & C
  wire SWN_n1;
  tranif1 SWN_0 (OUTN, SWN_n1, D2);
  tranif1 SWN_1 (SWN_n1, GR, C);
endmodule
`endcelldefine

`celldefine
// switch-level model: no delays (no timing arc)
module hb_swleg_2p0 (D1, D2, C, OUTP, OUTN, VS, GR, VDD, VSS);
  input  D1, D2, C;
  inout  OUTP, OUTN, VS, GR, VDD, VSS;

  // SWP: OUTP -> GR, nmos, conducts when D1 & C
  wire SWP_n1;
  tranif1 SWP_0 (OUTP, SWP_n1, D1);
  tranif1 SWP_1 (SWP_n1, GR, C);

  // SWN: OUTN -> GR, nmos, conducts when D2 & C
  wire SWN_n1;
  tranif1 SWN_0 (OUTN, SWN_n1, D2);
  tranif1 SWN_1 (SWN_n1, GR, C);
endmodule
`endcelldefine

`celldefine
// switch-level model: no delays (no timing arc)
module hb_swup (G1, G2, OUTP, OUTN, VS, GR, VDD, VSS);
  input  G1, G2;
  inout  OUTP, OUTN, VS, GR, VDD, VSS;

  // SW1: VS -> OUTP, nmos, conducts when G1
  tranif1 SW1 (VS, OUTP, G1);

  // SW2: VS -> OUTN, nmos, conducts when G2
  tranif1 SW2 (VS, OUTN, G2);
endmodule
`endcelldefine

`celldefine
// delays at input slew 0.174 ns, load 0.1296 pF
module hb_tinv_2 (Y, A, EN);
  output Y;
  input  A, EN;

  // Y = !A, Hi-Z when !EN
  assign Y = (~EN) ? 1'bz : ~A;

  specify
    // A -> Y: (rise, fall)
    (A => Y) = (0.500, 0.356);
    // EN -> Y: (0->1, 1->0, 0->z, z->1, 1->z, z->0)
    (EN => Y) = (0.574, 0.493, 0.211, 0.574, 0.145, 0.493);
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
    (EN => Y) = (0.612, 0.582, 0.297, 0.612, 0.192, 0.582);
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
    (EN => Y) = (0.681, 0.751, 0.468, 0.681, 0.285, 0.751);
  endspecify
endmodule
`endcelldefine
