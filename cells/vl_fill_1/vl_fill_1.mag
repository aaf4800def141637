magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 196 1186
<< nwell >>
rect 0 504 96 1086
<< metal1 >>
rect 0 -44 96 44
rect 0 964 96 1052
<< labels >>
rlabel metal1 0 964 96 1052 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -44 96 44 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string LEFclass CORE SPACER
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 96 1008
string MASKHINTS_PSD 0 504 96 972
<< end >>
