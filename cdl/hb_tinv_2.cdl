* haburst hb_tinv_2: tri-state inverting pre-driver, drive 2.
* Hand-written (never derived from layout). Kit convention: M devices, kit model names.
* Y = !A when EN = 1, Hi-Z when EN = 0.  Ordered for low idle leakage: the enable
* devices at the rails, the A devices at the output (2 fingers each), the P enable
* devices at L = 0.15 um.  EN drives only an inverter (ENB, for the P enable devices)
* and ENB a second one (EN2, for the N enable devices), so both release Y after EN's
* 50 % point; both inverters are 0.30/0.30 um.
.SUBCKT hb_tinv_2 A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:B VSS:B
MNI ENB EN VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI ENB EN VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNI2 EN2 ENB VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPI2 EN2 ENB VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNE n1 EN2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MNA Y A n1 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MPE p1 ENB VDD VDD sg13_lv_pmos m=1 w=2.24u l=150.00n ng=2
MPA Y A p1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
