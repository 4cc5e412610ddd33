* odlet_fill_1: filler of one site that continues both rings, no devices
.subckt odlet_fill_1 VDD VNW VSS VSUB
.ends odlet_fill_1
