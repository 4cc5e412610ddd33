* odlet_nor4_1: 4-input NOR, Y = !(A|B|C|D), NMOS bulks on VSUB and PMOS bulks on VNW
.subckt odlet_nor4_1 A B C D Y VDD VNW VSS VSUB
MN0 Y A VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN1 Y B VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 Y C VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 Y D VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 p1 A VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP1 p2 B p1 VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP2 p3 C p2 VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MP3 Y D p3 VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends odlet_nor4_1
