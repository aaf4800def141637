* vl_fill_1: filler, no devices
.SUBCKT vl_fill_1 VDD VSS
.ENDS
