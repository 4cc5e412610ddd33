odlet_inv_1 forward current into the n-well with VNW below VDD

vvdd vdd 0 {vdd}
vvss vss 0 0
vvsub vsub 0 0

* input low and input high
valow alow 0 0
vahigh ahigh 0 {vdd}
xlow alow ylow vdd nwlow vss vsub odlet_inv_1
xhigh ahigh yhigh vdd nwhigh vss vsub odlet_inv_1

* vnw = vdd - lag
* Each copy takes VNW through its own 0 V source, so its current is positive
* when the well injects into the VNW supply.
vlag vdd well 0
vnwlow nwlow well 0
vnwhigh nwhigh well 0

.dc vlag 0 {vdd} 0.01

* rule limit and full lag
.meas dc lag_0v3_low_na find par('i(vnwlow)*1e9') at=0.3
.meas dc lag_0v3_high_na find par('i(vnwhigh)*1e9') at=0.3
.meas dc lag_0v3_na param='max(lag_0v3_low_na, lag_0v3_high_na)'
.meas dc lag_full_low_ua find par('i(vnwlow)*1e6') at={vdd}
.meas dc lag_full_high_ua find par('i(vnwhigh)*1e6') at={vdd}
.meas dc lag_full_ua param='max(lag_full_low_ua, lag_full_high_ua)'

.end
