* vl_rx_1: current-mode line receiver.  The line A is terminated by a shorted inverter (MNT/MPT, input
* tied to output: holds A at its switching threshold Vm, low input impedance); the amplifier MNA/MPA
* (the same unit fingers, so its Vm tracks the termination's) inverts the small swing on A into o1;
* three inverters bring it to full CMOS levels on Y.  Four inversions: Y = A's logic level.  The nFETs
* gated by A sit in a ptap ring tied to VSS.  Tapless.
.SUBCKT vl_rx_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MNT A A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=3 m=1
MPT A A VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=3 m=1
MNA o1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=5 m=1
MPA o1 A VDD VDD sg13_lv_pmos w=3u l=0.13u ng=5 m=1
MN2 o2 o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP2 o2 o1 VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MN3 o3 o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP3 o3 o2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MN4 Y o3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
MP4 Y o3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
.ENDS
