* odlet_tap: ring closure and tap column, no devices
.subckt odlet_tap VDD VNW VSS VSUB
.ends odlet_tap
