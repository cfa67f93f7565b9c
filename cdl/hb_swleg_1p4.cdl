* haburst hb_swleg_1p4: a thermometer leg of the bridge's lower switches, 1.4 um.
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* Per side a data NMOS at the output in series with the code NMOS (gate C) to GR:
* OUTP -> D1 -> np -> C -> GR and OUTN -> D2 -> nn -> C -> GR, 1.4 um each.
* VS runs through the cell as a strap and meets no device here.
.SUBCKT hb_swleg_1p4 D1 D2 C OUTP OUTN VS GR VDD VSS
*.PININFO D1:I D2:I C:I OUTP:B OUTN:B VS:B GR:B VDD:B VSS:B
MDP OUTP D1 np VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=1
MCP np C GR VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=1
MDN OUTN D2 nn VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=1
MCN nn C GR VSS sg13_lv_nmos m=1 w=1.40u l=130.00n ng=1
.ENDS
