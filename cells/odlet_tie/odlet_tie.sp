* odlet_tie: tie cell, HI = 1 and LO = 0, each output driving the other device's gate, NMOS bulks on VSUB and PMOS bulks on VNW
.subckt odlet_tie HI LO VDD VNW VSS VSUB
MN0 LO HI VSS VSUB sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MP0 HI LO VDD VNW sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
.ends odlet_tie
