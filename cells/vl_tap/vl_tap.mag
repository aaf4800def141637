magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 292 1186
<< nwell >>
rect 0 504 192 1086
<< psubdiff >>
rect 0 -30 192 30
<< nsubdiff >>
rect 48 978 144 1038
<< psubdiffcont >>
rect 32 -16 64 16
rect 128 -16 160 16
<< nsubdiffcont >>
rect 80 992 112 1024
<< metal1 >>
rect 0 -44 192 44
rect 0 964 192 1052
<< labels >>
rlabel metal1 0 964 192 1052 0 VDD
port 1 nsew power bidirectional abutment
rlabel metal1 0 -44 192 44 0 VSS
port 2 nsew ground bidirectional abutment
<< properties >>
string LEFclass CORE WELLTAP
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 192 1008
string MASKHINTS_PSD 0 504 192 972
<< end >>
