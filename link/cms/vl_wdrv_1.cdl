* vl_wdrv_1: weak current-mode line driver after Katoch et al. (ESSCIRC 2005), non-inverting: A=1 pulls
* the line Y up.  x = not A; pull-up MPU (gate x) from sp to Y with limiter MPL (gate Y) from VDD to sp;
* pull-down MND (gate x) from Y to sn with limiter MNL (gate Y) from sn to VSS.  Unterminated, Y stops
* near VDD-|VTp| (high) and VTn (low); on a terminated line it stays near the receiver's Vm.
* Schematic (issue 7 sizing, link/cms/sizing.md); tapless, bulks on VDD/VSS.  w = total width.
.SUBCKT vl_wdrv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MNI x A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPI x A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPL sp Y VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
MPU Y x sp VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
MND Y x sn VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
MNL sn Y VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
.ENDS
