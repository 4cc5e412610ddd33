* odlet_inv_1: inverter, Y = !A, NMOS bulks on VSUB and PMOS bulks on VNW
.subckt odlet_inv_1 A Y VDD VNW VSS VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends odlet_inv_1
