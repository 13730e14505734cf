magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 2590 1896
<< nmoslvt >>
rect 98 160 338 490
rect 396 160 636 490
rect 694 160 934 490
rect 992 160 1232 490
<< ndiff >>
rect 40 478 98 490
rect 40 172 52 478
rect 86 172 98 478
rect 40 160 98 172
rect 338 478 396 490
rect 338 172 350 478
rect 384 172 396 478
rect 338 160 396 172
rect 636 478 694 490
rect 636 172 648 478
rect 682 172 694 478
rect 636 160 694 172
rect 934 478 992 490
rect 934 172 946 478
rect 980 172 992 478
rect 934 160 992 172
rect 1232 478 1290 490
rect 1232 172 1244 478
rect 1278 172 1290 478
rect 1232 160 1290 172
<< ndiffc >>
rect 52 172 86 478
rect 350 172 384 478
rect 648 172 682 478
rect 946 172 980 478
rect 1244 172 1278 478
<< psubdiff >>
rect 60 77 1270 94
rect 60 43 90 77
rect 1240 43 1270 77
rect 60 26 1270 43
<< psubdiffcont >>
rect 90 43 1240 77
<< poly >>
rect 98 590 1232 606
rect 98 556 201 590
rect 235 556 499 590
rect 533 556 797 590
rect 831 556 1095 590
rect 1129 556 1232 590
rect 98 540 1232 556
rect 98 490 338 540
rect 396 490 636 540
rect 694 490 934 540
rect 992 490 1232 540
rect 98 134 338 160
rect 396 134 636 160
rect 694 134 934 160
rect 992 134 1232 160
<< polycont >>
rect 201 556 235 590
rect 499 556 533 590
rect 797 556 831 590
rect 1095 556 1129 590
<< locali >>
rect 201 590 235 606
rect 201 540 235 556
rect 499 590 533 606
rect 499 540 533 556
rect 797 590 831 606
rect 797 540 831 556
rect 1095 590 1129 606
rect 1095 540 1129 556
rect 52 478 86 494
rect 52 77 86 172
rect 350 478 384 494
rect 350 156 384 172
rect 648 478 682 494
rect 648 77 682 172
rect 946 478 980 494
rect 946 156 980 172
rect 1244 478 1278 494
rect 1244 77 1278 172
rect 52 43 90 77
rect 1240 43 1278 77
<< viali >>
rect 201 556 235 590
rect 499 556 533 590
rect 797 556 831 590
rect 1095 556 1129 590
rect 350 200 384 450
rect 946 200 980 450
rect 90 43 1240 77
<< metal1 >>
rect 0 590 1330 636
rect 0 556 201 590
rect 235 556 499 590
rect 533 556 797 590
rect 831 556 1095 590
rect 1129 556 1330 590
rect 0 539 1330 556
rect 344 450 390 462
rect 344 200 350 450
rect 384 362 390 450
rect 940 450 986 462
rect 940 362 946 450
rect 384 288 946 362
rect 384 200 390 288
rect 344 188 390 200
rect 940 200 946 288
rect 980 200 986 450
rect 940 188 986 200
rect 0 77 1330 96
rect 0 43 90 77
rect 1240 43 1330 77
rect 0 0 1330 43
<< labels >>
rlabel metal1 344 288 986 362 0 D
port 1 nsew signal output
rlabel metal1 0 539 40 636 0 G
port 2 nsew signal input
rlabel metal1 0 0 40 96 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_mirror_unit.tcl
<< end >>
