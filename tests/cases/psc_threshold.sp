odlet_psc switching threshold from a dc sweep of A

* Run in batch mode from a folder that holds the kit's .spiceinit, with
* PDK=ihp-sg13g2.  SECTION, VDD and TEMP are set by the test for each corner.
.lib cornerMOSlv.lib SECTION
.include build/extracted/odlet_psc.spice
.temp TEMP
.option reltol=1e-4

* supplies and wells
vvdd vdd 0 VDD
vvnw vnw 0 VDD
vvss vss 0 0
vvsub vsub 0 0

* device under test, output open
va a 0 0
xpsc a y vdd vnw vss vsub odlet_psc

.dc va 0 VDD 1m

* input level at which the output passes half supply
.meas dc psc_threshold when v(y)='VDD/2' rise=1
.meas dc y_low min v(y)
.meas dc y_high max v(y)

.control
set num_threads=1
run
.endc

.end
