odlet_inv_1 rise and fall at 18.6 ps input slew into 23.4 fF

* Run in batch mode from a folder that holds the kit's .spiceinit, with
* PDK=ihp-sg13g2, so that the OSDI models load and the .lib below is found.
.lib cornerMOSlv.lib mos_tt
.include build/extracted/odlet_inv_1.spice
.temp 25
.option reltol=1e-4

* supplies and wells
vvdd vdd 0 1.2
vvnw vnw 0 1.2
vvss vss 0 0
vvsub vsub 0 0

* device under test
* The 0-100% ramp is 31 ps, so the 20-80% input slew is 18.6 ps.
vin a 0 pwl(0 0 100p 0 131p 1.2 1100p 1.2 1131p 0)
xinv a y vdd vnw vss vsub odlet_inv_1
cload y 0 23.4f

.tran 0.5p 2.1n 0 0.5p

* output falls on the input rise, rises on the input fall
.meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1

.end
