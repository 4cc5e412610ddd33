* odlet_aoi21_1: AND-OR-invert, Y = !(A1&A2|B1), NMOS bulks on VSUB and PMOS bulks on VNW
.subckt odlet_aoi21_1 A1 A2 B1 Y VDD VNW VSS VSUB
MN0 Y A1 n1 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 n1 A2 VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y B1 VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 p1 A1 VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 p1 A2 VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 Y B1 p1 VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends odlet_aoi21_1
