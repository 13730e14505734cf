magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 2220 2990
<< nwell >>
rect 128 756 824 1554
<< pmoslvt >>
rect 236 792 306 1392
rect 378 792 448 1392
rect 646 792 716 992
<< pdiff >>
rect 164 1380 236 1392
rect 164 804 183 1380
rect 217 804 236 1380
rect 164 792 236 804
rect 306 1380 378 1392
rect 306 804 325 1380
rect 359 804 378 1380
rect 306 792 378 804
rect 448 1380 520 1392
rect 448 804 467 1380
rect 501 804 520 1380
rect 448 792 520 804
rect 574 980 646 992
rect 574 804 593 980
rect 627 804 646 980
rect 574 792 646 804
rect 716 980 788 992
rect 716 804 735 980
rect 769 804 788 980
rect 716 792 788 804
<< pdiffc >>
rect 183 804 217 1380
rect 325 804 359 1380
rect 467 804 501 1380
rect 593 804 627 980
rect 735 804 769 980
<< psubdiff >>
rect 60 77 900 94
rect 60 43 90 77
rect 870 43 900 77
rect 60 26 900 43
<< nsubdiff >>
rect 164 1501 788 1518
rect 164 1467 194 1501
rect 758 1467 788 1501
rect 164 1450 788 1467
<< psubdiffcont >>
rect 90 43 870 77
<< nsubdiffcont >>
rect 194 1467 758 1501
<< poly >>
rect 236 1392 306 1418
rect 378 1392 448 1418
rect 646 992 716 1018
rect 236 766 306 792
rect 378 766 448 792
rect 646 766 716 792
rect 67 744 448 766
rect 67 710 83 744
rect 117 710 448 744
rect 67 700 448 710
rect 648 744 714 766
rect 648 710 664 744
rect 698 710 714 744
rect 67 694 133 700
rect 648 694 714 710
<< polycont >>
rect 83 710 117 744
rect 664 710 698 744
<< locali >>
rect 178 1467 194 1501
rect 758 1467 774 1501
rect 183 1380 217 1396
rect 183 788 217 804
rect 325 1380 359 1396
rect 325 788 359 804
rect 467 1380 501 1396
rect 467 788 501 804
rect 593 980 627 996
rect 593 788 627 804
rect 735 980 769 1467
rect 735 788 769 804
rect 83 744 117 760
rect 83 694 117 710
rect 664 744 698 760
rect 664 694 698 710
rect 74 43 90 77
rect 870 43 886 77
<< viali >>
rect 194 1467 758 1501
rect 183 1244 217 1340
rect 325 832 359 928
rect 467 1244 501 1340
rect 593 832 627 928
rect 83 710 117 744
rect 664 710 698 744
rect 90 43 870 77
<< metal1 >>
rect 0 1634 960 1730
rect 182 1501 770 1634
rect 182 1467 194 1501
rect 758 1467 770 1501
rect 182 1461 770 1467
rect 177 1340 507 1352
rect 177 1244 183 1340
rect 217 1244 467 1340
rect 501 1244 507 1340
rect 177 1232 507 1244
rect 319 928 633 940
rect 319 832 325 928
rect 359 832 593 928
rect 627 832 633 928
rect 319 820 633 832
rect 71 744 129 777
rect 71 710 83 744
rect 117 710 129 744
rect 71 677 129 710
rect 652 744 710 777
rect 652 710 664 744
rect 698 710 710 744
rect 652 677 710 710
rect 0 77 960 96
rect 0 43 90 77
rect 870 43 960 77
rect 0 0 960 43
<< labels >>
rlabel metal1 652 677 710 777 0 A
port 1 nsew signal input
rlabel metal1 71 677 129 777 0 AB
port 2 nsew signal input
rlabel metal1 177 1232 507 1352 0 B
port 3 nsew signal input
rlabel metal1 319 820 633 940 0 CB
port 4 nsew signal output
rlabel metal1 0 1634 60 1730 0 VDD
port 5 nsew power bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_edge_bar.tcl
<< end >>
