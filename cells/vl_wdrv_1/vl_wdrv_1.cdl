* vl_wdrv_1: weak current-mode line driver after Katoch et al. (ESSCIRC 2005), non-inverting: A=1 pulls
* the line Y up.  x = not A; six parallel stacks each way: pull-up MPU (gate x) from sp<i> to Y under the
* limiter MPL (gate Y) from VDD; pull-down MND (gate x) from Y to sn<i> over the limiter MNL (gate Y) to
* VSS.  The stacks share no inner node (the layout merges each in diffusion).  Tapless.
.SUBCKT vl_wdrv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MNI x A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
MPI x A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
MPL0 sp0 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU0 Y x sp0 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND0 Y x sn0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL0 sn0 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPL1 sp1 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU1 Y x sp1 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND1 Y x sn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL1 sn1 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPL2 sp2 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU2 Y x sp2 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND2 Y x sn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL2 sn2 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPL3 sp3 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU3 Y x sp3 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND3 Y x sn3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL3 sn3 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPL4 sp4 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU4 Y x sp4 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND4 Y x sn4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL4 sn4 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPL5 sp5 Y VDD VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MPU5 Y x sp5 VDD sg13_lv_pmos w=1.35u l=0.13u ng=1 m=1
MND5 Y x sn5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNL5 sn5 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS
