sg13_lv_pmos source junction with the n-well at 0 V

* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2, so
* that the OSDI models load and the .lib below is found on the source path.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

* source and junction areas as extracted for odlet_inv_1
* The drain has its own 0 V source, so the channel current stays out of the
* well current and the drain junction sits at zero bias.
vvdd vdd 0 {vdd}
vdrain drain 0 0
vnw nw 0 0
xp drain vdd vdd nw sg13_lv_pmos w=0.72u l=0.13u ng=1 as=0.2448p ps=2.12u ad=0.396p pd=2.54u pre_layout=0

.control
set num_threads=1
op
let source_junction_ua = i(vnw) * 1e6
print source_junction_ua
.endc

.end
