odlet_psc single devices at the sizes of MN0 and MP0, saturation currents

* Run in batch mode from a folder that holds the kit's .spiceinit, with
* PDK=ihp-sg13g2.  SECTION, VDD and TEMP are set by the test for each corner,
* and the sizes from the schematic.
.lib cornerMOSlv.lib SECTION
.temp TEMP
.option reltol=1e-4

* both drains at the far rail, one gate magnitude for both devices
vvdd vdd 0 VDD
vgate gate 0 0
epgate pgate 0 vdd gate 1
vndrain vdd ndrain 0
vpdrain pdrain 0 0

xn ndrain gate 0 0 sg13_lv_nmos w=MN0_W l=MN0_L ng=1
xp pdrain pgate vdd vdd sg13_lv_pmos w=MP0_W l=MP0_L ng=1

.dc vgate 0 VDD 10m

* drain currents at a gate magnitude of 0.8 V and of the full supply.  The
* second is taken as the maximum, because the last point of the sweep can
* miss the supply by a rounding step and then fails an at= measurement.
.meas dc n_low find i(vndrain) at=0.8
.meas dc n_high max i(vndrain)
.meas dc p_low find i(vpdrain) at=0.8
.meas dc p_high max i(vpdrain)

.control
set num_threads=1
run
.endc

.end
