* haburst hb_swkeep: the bridge's keepers (the end cell of the switch row).
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* In a pause the pre-drivers are released: PAUSE_B = 0 holds the upper gates G1, G2 at
* VDD, PAUSE = 1 holds the lower data nets D1, D2 at VSS. 0.30/0.13 um each.
.SUBCKT hb_swkeep PAUSE PAUSE_B G1 G2 D1 D2 VDD VSS
*.PININFO PAUSE:I PAUSE_B:I G1:B G2:B D1:B D2:B VDD:B VSS:B
MK1 G1 PAUSE_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MK2 G2 PAUSE_B VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MK3 D1 PAUSE VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MK4 D2 PAUSE VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
