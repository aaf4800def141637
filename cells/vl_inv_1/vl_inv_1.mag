magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 388 1186
<< nwell >>
rect 0 504 288 1086
<< ndiff >>
rect 63 100 225 248
<< pdiff >>
rect 63 680 225 904
<< ndiffc >>
rect 77 114 109 234
rect 179 114 211 234
<< pdiffc >>
rect 77 694 109 890
rect 179 694 211 890
<< poly >>
rect 131 64 157 940
rect 18 430 157 490
<< polycont >>
rect 32 444 64 476
<< metal1 >>
rect 0 -44 288 44
rect 0 964 288 1052
rect 77 0 109 244
rect 77 684 109 1008
rect 175 104 261 900
rect 24 320 72 600
<< labels >>
rlabel metal1 24 320 72 600 0 A
port 1 nsew signal input
rlabel metal1 175 104 261 900 0 Y
port 2 nsew signal output
rlabel metal1 0 964 288 1052 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -44 288 44 0 VSS
port 4 nsew ground bidirectional abutment
rlabel metal1 77 684 109 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 77 0 109 244 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 288 1008
string MASKHINTS_PSD 0 504 288 972
<< end >>
