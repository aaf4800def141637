magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 1540 1186
<< nwell >>
rect 0 504 1440 1086
<< ndiff >>
rect 21 240 129 300
rect 129 100 1005 300
rect 1005 100 1161 180
rect 1161 100 1385 300
<< pdiff >>
rect 21 604 129 694
rect 129 604 1005 904
rect 1005 804 1161 904
rect 1161 604 1385 904
<< ndiffc >>
rect 35 254 67 286
rect 143 114 175 250
rect 245 114 277 286
rect 347 114 379 286
rect 449 114 481 286
rect 551 114 583 286
rect 653 114 685 286
rect 755 114 787 286
rect 857 114 889 286
rect 959 114 991 286
rect 1067 114 1099 166
rect 1175 114 1207 286
rect 1339 114 1371 286
<< pdiffc >>
rect 35 618 67 680
rect 143 654 175 890
rect 245 618 277 890
rect 347 618 379 890
rect 449 618 481 890
rect 551 618 583 890
rect 653 618 685 890
rect 755 618 787 890
rect 857 618 889 890
rect 959 618 991 890
rect 1067 818 1099 890
rect 1175 618 1207 890
rect 1339 618 1371 890
<< poly >>
rect 21 422 81 482
rect 89 204 115 314
rect 89 314 149 374
rect 89 590 115 730
rect 89 530 149 590
rect 197 564 223 940
rect 197 64 223 340
rect 299 564 325 940
rect 299 64 325 340
rect 401 564 427 940
rect 401 64 427 340
rect 503 564 529 940
rect 503 64 529 340
rect 605 564 631 940
rect 605 64 631 340
rect 707 564 733 940
rect 707 64 733 340
rect 809 564 835 940
rect 809 64 835 340
rect 911 564 937 940
rect 911 64 937 340
rect 197 564 983 590
rect 197 314 983 340
rect 21 440 1019 466
rect 1019 64 1045 940
rect 1121 64 1147 940
rect 1229 64 1255 940
rect 1291 64 1317 940
rect 923 522 983 582
rect 923 318 983 378
rect 1019 386 1079 446
rect 1195 386 1255 446
rect 1131 482 1191 542
rect 1291 482 1351 542
<< polycont >>
rect 35 436 67 468
rect 103 328 135 360
rect 103 544 135 576
rect 937 536 969 568
rect 937 332 969 364
rect 1033 400 1065 432
rect 1209 400 1241 432
rect 1145 496 1177 528
rect 1305 496 1337 528
<< metal1 >>
rect 35 244 67 690
rect 103 318 135 586
rect 103 399 889 463
rect 143 0 175 260
rect 143 644 175 1008
rect 245 104 277 900
rect 347 0 379 296
rect 347 608 379 1008
rect 449 104 481 900
rect 551 0 583 296
rect 551 608 583 1008
rect 653 104 685 900
rect 755 0 787 296
rect 755 608 787 1008
rect 857 104 889 900
rect 959 0 991 296
rect 959 608 991 1008
rect 1175 0 1207 296
rect 1175 608 1207 1008
rect 927 536 1099 568
rect 1067 536 1099 900
rect 1062 700 1104 758
rect 1339 104 1371 296
rect 1334 171 1376 229
rect 927 332 1415 364
rect 1067 104 1099 364
rect 1383 332 1415 640
rect 1339 608 1415 640
rect 1339 608 1371 900
rect 1023 400 1251 432
rect 1135 475 1347 538
rect 0 964 1440 1052
rect 0 -44 1440 44
<< via1 >>
rect 1063 709 1103 749
rect 1335 180 1375 220
<< metal2 >>
rect 1054 700 1112 758
rect 1054 709 1375 749
rect 1335 171 1375 749
rect 1326 171 1384 229
<< labels >>
rlabel metal1 0 964 1440 1052 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 0 -44 1440 44 0 VSS
port 4 nsew ground bidirectional abutment
rlabel metal1 103 318 135 586 0 Y
port 2 nsew signal output
rlabel metal1 103 399 889 463 0 Y
port 2 nsew signal output
rlabel metal1 143 0 175 260 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 143 644 175 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 245 104 277 900 0 Y
port 2 nsew signal output
rlabel metal1 347 0 379 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 347 608 379 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 449 104 481 900 0 Y
port 2 nsew signal output
rlabel metal1 551 0 583 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 551 608 583 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 653 104 685 900 0 Y
port 2 nsew signal output
rlabel metal1 755 0 787 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 755 608 787 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 857 104 889 900 0 Y
port 2 nsew signal output
rlabel metal1 959 0 991 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 959 608 991 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1175 0 1207 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1175 608 1207 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1135 475 1347 538 0 A
port 1 nsew signal input
<< properties >>
string LEFclass CORE
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1440 1008
string MASKHINTS_PSD 0 504 1440 972
<< end >>
