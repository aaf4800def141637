magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< checkpaint >>
rect -100 -100 2020 1186
<< nwell >>
rect 0 504 1920 1086
<< ndiff >>
rect 142 230 1018 310
rect 1168 100 1330 200
rect 1372 100 1534 300
rect 1576 100 1840 300
<< pdiff >>
rect 142 566 1018 686
rect 1168 754 1330 904
rect 1372 604 1534 904
rect 1576 604 1840 904
<< psubdiff >>
rect 40 104 1120 164
rect 40 398 1120 456
rect 244 396 304 456
rect 448 396 508 456
rect 652 396 712 456
rect 856 396 916 456
rect 40 104 100 456
rect 1060 104 1120 456
<< ndiffc >>
rect 156 244 188 296
rect 258 244 290 296
rect 360 244 392 296
rect 462 244 494 296
rect 564 244 596 296
rect 666 244 698 296
rect 768 244 800 296
rect 870 244 902 296
rect 972 244 1004 296
rect 1182 114 1214 186
rect 1284 114 1316 186
rect 1386 114 1418 286
rect 1488 114 1520 286
rect 1590 114 1622 286
rect 1692 114 1724 286
rect 1794 114 1826 286
<< pdiffc >>
rect 156 580 188 672
rect 258 580 290 672
rect 360 580 392 672
rect 462 580 494 672
rect 564 580 596 672
rect 666 580 698 672
rect 768 580 800 672
rect 870 580 902 672
rect 972 580 1004 672
rect 1182 768 1214 890
rect 1284 768 1316 890
rect 1386 618 1418 890
rect 1488 618 1520 890
rect 1590 618 1622 890
rect 1692 618 1724 890
rect 1794 618 1826 890
<< psubdiffcont >>
rect 258 118 290 150
rect 462 118 494 150
rect 666 118 698 150
rect 870 118 902 150
rect 258 410 290 442
rect 462 410 494 442
rect 666 410 698 442
rect 870 410 902 442
rect 54 180 86 212
rect 54 290 86 322
rect 1074 180 1106 212
rect 1074 290 1106 322
<< poly >>
rect 210 194 236 382
rect 210 470 236 722
rect 312 194 338 382
rect 312 470 338 722
rect 414 194 440 382
rect 414 470 440 722
rect 516 194 542 382
rect 516 470 542 722
rect 618 194 644 382
rect 618 470 644 722
rect 720 194 746 382
rect 720 470 746 722
rect 822 194 848 382
rect 822 470 848 722
rect 924 194 950 382
rect 924 470 950 722
rect 142 324 950 382
rect 142 382 202 384
rect 346 382 406 384
rect 142 470 950 530
rect 1236 64 1262 940
rect 1198 386 1262 446
rect 1440 64 1466 940
rect 1402 386 1466 446
rect 1644 64 1670 940
rect 1746 64 1772 940
rect 1644 386 1772 446
rect 1606 386 1670 446
<< polycont >>
rect 156 338 188 370
rect 156 484 188 516
rect 360 338 392 370
rect 360 484 392 516
rect 1212 400 1244 432
rect 1416 400 1448 432
rect 1620 400 1652 432
<< metal1 >>
rect 0 -44 1920 44
rect 0 964 1920 1052
rect 258 0 290 456
rect 258 570 290 1008
rect 462 0 494 456
rect 462 570 494 1008
rect 666 0 698 456
rect 666 570 698 1008
rect 870 0 902 456
rect 870 570 902 1008
rect 156 234 188 682
rect 360 234 392 682
rect 564 234 596 682
rect 768 234 800 682
rect 972 234 1004 682
rect 123 380 188 460
rect 156 496 392 534
rect 46 0 94 332
rect 1066 0 1114 332
rect 1182 0 1214 196
rect 1182 758 1214 1008
rect 1284 104 1316 900
rect 1212 390 1244 442
rect 1386 0 1418 296
rect 1386 608 1418 1008
rect 1488 104 1520 900
rect 1416 390 1448 442
rect 564 496 1004 534
rect 972 400 1244 432
rect 1284 400 1448 432
rect 1590 0 1622 296
rect 1590 608 1622 1008
rect 1794 0 1826 296
rect 1794 608 1826 1008
rect 1692 104 1724 900
rect 1692 380 1797 460
rect 1620 390 1652 442
rect 1488 400 1652 432
<< labels >>
rlabel metal1 156 234 188 682 0 A
port 1 nsew signal input
rlabel metal1 360 234 392 682 0 A
port 1 nsew signal input
rlabel metal1 123 380 188 460 0 A
port 1 nsew signal input
rlabel metal1 156 496 392 534 0 A
port 1 nsew signal input
rlabel metal1 1692 104 1724 900 0 Y
port 2 nsew signal output
rlabel metal1 1692 380 1797 460 0 Y
port 2 nsew signal output
rlabel metal1 0 964 1920 1052 0 VDD
port 3 nsew power bidirectional abutment
rlabel metal1 258 570 290 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 462 570 494 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 666 570 698 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 870 570 902 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1182 758 1214 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1386 608 1418 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1590 608 1622 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 1794 608 1826 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -44 1920 44 0 VSS
port 4 nsew ground bidirectional abutment
rlabel metal1 258 0 290 456 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 462 0 494 456 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 666 0 698 456 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 870 0 902 456 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1182 0 1214 196 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1386 0 1418 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1590 0 1622 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1794 0 1826 296 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 46 0 94 332 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 1066 0 1114 332 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string LEFclass CORE
string LEFsite vl_site12t
string LEFsymmetry X Y
string FIXED_BBOX 0 0 1920 1008
string MASKHINTS_PSD 0 504 1920 972 34 392 1126 504
<< end >>
