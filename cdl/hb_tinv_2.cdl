* haburst hb_tinv_2: tri-state inverting pre-driver, drive 2.
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* Y = !A when EN = 1, Hi-Z when EN = 0.  Low-leakage ordering: the A devices sit at
* the rails and the enable devices at the output, so in the enabled states the on
* enable device sees a reduced gate-to-channel voltage; the EN inverter is minimum size.
.SUBCKT hb_tinv_2 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI ENB EN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNA n1 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MNE Y EN n1 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPA p1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MPE Y ENB p1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
