magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 1540 1186
<< nwell >>
rect 0 504 1440 1086
<< ndiff >>
rect 63 100 225 220
rect 267 100 1311 300
<< pdiff >>
rect 63 724 225 904
rect 267 634 1311 904
<< ndiffc >>
rect 77 114 109 206
rect 179 114 211 206
rect 281 114 313 286
rect 609 114 641 286
rect 937 114 969 286
rect 1265 114 1297 286
rect 445 114 477 286
rect 773 114 805 286
rect 1101 114 1133 286
<< pdiffc >>
rect 77 738 109 890
rect 179 738 211 890
rect 281 648 313 890
rect 609 648 641 890
rect 937 648 969 890
rect 1265 648 1297 890
rect 445 648 477 890
rect 773 648 805 890
rect 1101 648 1133 890
<< poly >>
rect 131 64 157 940
rect 18 430 157 490
rect 335 64 361 940
rect 397 64 423 940
rect 499 64 525 940
rect 561 64 587 940
rect 397 386 525 446
rect 663 64 689 940
rect 725 64 751 940
rect 827 64 853 940
rect 889 64 915 940
rect 725 386 853 446
rect 991 64 1017 940
rect 1053 64 1079 940
rect 1155 64 1181 940
rect 1217 64 1243 940
rect 1053 386 1181 446
rect 561 466 689 526
rect 889 466 1017 526
rect 301 466 361 526
rect 1217 466 1277 526
<< polycont >>
rect 32 444 64 476
rect 445 400 477 432
rect 773 400 805 432
rect 1101 400 1133 432
rect 609 480 641 512
rect 937 480 969 512
rect 315 480 347 512
rect 1231 480 1263 512
<< metal1 >>
rect 0 -44 1440 44
rect 0 964 1440 1052
rect 77 0 109 216
rect 77 728 109 1008
rect 179 104 211 900
rect 24 320 72 600
rect 281 0 313 296
rect 281 638 313 1008
rect 609 0 641 296
rect 609 638 641 1008
rect 937 0 969 296
rect 937 638 969 1008
rect 1265 0 1297 296
rect 1265 638 1297 1008
rect 445 104 477 364
rect 445 480 477 900
rect 773 104 805 364
rect 773 480 805 900
rect 1101 104 1133 364
rect 1101 480 1133 900
rect 179 400 1143 432
rect 445 332 1418 364
rect 305 480 1418 512
rect 1366 332 1418 512
<< labels >>
rlabel metal1 24 320 72 600 0 A
port 1 nsew signal input
rlabel metal1 445 104 477 364 0 Y
port 2 nsew signal output
rlabel metal1 445 480 477 900 0 Y
port 2 nsew signal output
rlabel metal1 773 104 805 364 0 Y
port 2 nsew signal output
rlabel metal1 773 480 805 900 0 Y
port 2 nsew signal output
rlabel metal1 1101 104 1133 364 0 Y
port 2 nsew signal output
rlabel metal1 1101 480 1133 900 0 Y
port 2 nsew signal output
rlabel metal1 445 332 1418 364 0 Y
port 2 nsew signal output
rlabel metal1 305 480 1418 512 0 Y
port 2 nsew signal output
rlabel metal1 1366 332 1418 512 0 Y
port 2 nsew signal output
rlabel metal1 0 964 1440 1052 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 77 728 109 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 281 638 313 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 609 638 641 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 937 638 969 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1265 638 1297 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 4 nsew ground bidirectional abutment
rlabel metal1 77 0 109 216 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 281 0 313 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 609 0 641 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 937 0 969 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1265 0 1297 296 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1440 1008
string MASKHINTS_PSD 0 504 1440 972
<< end >>
