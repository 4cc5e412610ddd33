* odlet_nand4_1: 4-input NAND, Y = !(A&B&C&D), NMOS bulks on VSUB and PMOS bulks on VNW
.subckt odlet_nand4_1 A B C D Y VDD VNW VSS VSUB
MN0 Y A n1 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 n1 B n2 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 n2 C n3 VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 n3 D VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 Y A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 Y B VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 Y C VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP3 Y D VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends odlet_nand4_1
