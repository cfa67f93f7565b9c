* haburst hb_tinv_4: tri-state inverting pre-driver, drive 4.
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* Y = !A when EN = 1, Hi-Z when EN = 0.  As hb_tinv_2, with four fingers per stack
* device: the A devices at the rails, the enable devices at the output; the EN
* inverter stays minimum size for the idle (Hi-Z) leakage.
.SUBCKT hb_tinv_4 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI ENB EN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNA n1 A VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MNE Y EN n1 VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
MPA p1 A VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MPE Y ENB p1 VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
.ENDS
