* haburst hb_swbase: the bridge's always-on lower base.
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* SW3 base: OUTP -> GR, gate D1; SW4 base: OUTN -> GR, gate D2; 7.2 um NMOS each (8
* fingers of 0.9 um). VS runs through the cell as a strap and meets no device here.
.SUBCKT hb_swbase D1 D2 OUTP OUTN VS GR VDD VSS
*.PININFO D1:I D2:I OUTP:B OUTN:B VS:B GR:B VDD:B VSS:B
MSW3 OUTP D1 GR VSS sg13_lv_nmos m=1 w=7.20u l=130.00n ng=8
MSW4 OUTN D2 GR VSS sg13_lv_nmos m=1 w=7.20u l=130.00n ng=8
.ENDS
