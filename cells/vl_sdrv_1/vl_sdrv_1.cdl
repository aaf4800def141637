* vl_sdrv_1: self-limiting strong (transition) line driver after the lecture's "Self limiting Strong Driver"
* (Advanced VLSI Design, Lecture 15, slide "Self limiting Strong Driver"), non-inverting, for the line Y beside vl_wdrv_1.
* fb = not Y (feedback inverter MNF/MPF, its threshold sets where the pair stops); gp = NAND(A, fb)
* gates the wide pull-up MPS (VDD -> Y), gn = NOR(A, fb) the wide pull-down MNS (Y -> VSS): the pair
* conducts only while the line's logic level differs from A.  Tapless.  Sizes: link/cms/strong/sizing.md
* (candidate link/cms/strong/vl_sdrv_1.cdl); this copy matches the draft layout device for device:
* MPS 8 x 1.5 um, MNS 8 x 1.0 um (the layout's repeat unit is two fingers of each: gen_vl_sdrv_1.py).
.SUBCKT vl_sdrv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MNF fb Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPF fb Y VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MNG1 gp A x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNG2 x1 fb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MPG1 gp A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPG2 gp fb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPR1 gn A x2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MPR2 x2 fb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
MNR1 gn A VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MNR2 gn fb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPS Y gp VDD VDD sg13_lv_pmos w=12u l=0.13u ng=8 m=1
MNS Y gn VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
.ENDS
