odlet_tie start-up from the wrong state, and its settled supply current

* Run in batch mode from a folder that holds the kit's .spiceinit, with
* PDK=ihp-sg13g2.  SECTION, VDD, HALF and TEMP are set by the test for each corner.
.lib cornerMOSlv.lib SECTION
.include build/extracted/odlet_tie.spice
.temp TEMP
.option reltol=1e-4

* supplies and wells, VDD and VNW through their own sources
vvdd vdd 0 VDD
vvnw vnw 0 VDD
vvss vss 0 0
vvsub vsub 0 0

* device under test, both outputs open, held the wrong way round for the
* operating point and then released
xtie hi lo vdd vnw vss vsub odlet_tie
.ic v(hi)=0 v(lo)=VDD

.control
set num_threads=1

* start-up at half supply, with a step short enough to resolve the flip
tran 2n 20u 0 2n
meas tran hi_up when v(hi)=HALF rise=1
meas tran lo_down when v(lo)=HALF fall=1

* the current once settled, which needs the long run
tran 1u 10m 0 10u
let supply = -i(vvdd) - i(vvnw)
meas tran hi_end find v(hi) at=10m
meas tran lo_end find v(lo) at=10m
meas tran supply_end avg supply from=9m to=10m
.endc

.end
