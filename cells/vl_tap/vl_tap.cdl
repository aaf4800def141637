* vl_tap: well tap, ntap to VDD and ptap to VSS; no devices
.SUBCKT vl_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
