magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1950 2990
<< nwell >>
rect 128 556 556 1554
<< pmoslvt >>
rect 236 592 306 1392
rect 378 592 448 1392
<< nmoslvt >>
rect 371 160 401 460
<< ndiff >>
rect 313 448 371 460
rect 313 172 325 448
rect 359 172 371 448
rect 313 160 371 172
rect 401 448 459 460
rect 401 172 413 448
rect 447 172 459 448
rect 401 160 459 172
<< pdiff >>
rect 164 1380 236 1392
rect 164 604 183 1380
rect 217 604 236 1380
rect 164 592 236 604
rect 306 1380 378 1392
rect 306 604 325 1380
rect 359 604 378 1380
rect 306 592 378 604
rect 448 1380 520 1392
rect 448 604 467 1380
rect 501 604 520 1380
rect 448 592 520 604
<< ndiffc >>
rect 325 172 359 448
rect 413 172 447 448
<< pdiffc >>
rect 183 604 217 1380
rect 325 604 359 1380
rect 467 604 501 1380
<< psubdiff >>
rect 60 77 630 94
rect 60 43 90 77
rect 600 43 630 77
rect 60 26 630 43
<< nsubdiff >>
rect 164 1501 520 1518
rect 164 1467 194 1501
rect 490 1467 520 1501
rect 164 1450 520 1467
<< psubdiffcont >>
rect 90 43 600 77
<< nsubdiffcont >>
rect 194 1467 490 1501
<< poly >>
rect 236 1392 306 1418
rect 378 1392 448 1418
rect 236 566 306 592
rect 378 566 448 592
rect 67 550 448 566
rect 67 516 83 550
rect 117 516 448 550
rect 67 500 448 516
rect 371 460 401 500
rect 371 134 401 160
<< polycont >>
rect 83 516 117 550
<< locali >>
rect 178 1467 194 1501
rect 490 1467 506 1501
rect 183 1380 217 1467
rect 183 588 217 604
rect 325 1380 359 1396
rect 83 550 117 566
rect 83 500 117 516
rect 325 448 359 604
rect 467 1380 501 1467
rect 467 588 501 604
rect 325 156 359 172
rect 413 448 447 464
rect 413 77 447 172
rect 74 43 90 77
rect 600 43 616 77
<< viali >>
rect 194 1467 490 1501
rect 325 872 359 1112
rect 83 516 117 550
rect 90 43 600 77
<< metal1 >>
rect 0 1634 690 1730
rect 182 1501 502 1507
rect 182 1467 194 1501
rect 490 1467 502 1501
rect 182 1461 502 1467
rect 319 1112 365 1124
rect 319 872 325 1112
rect 359 872 365 1112
rect 319 860 365 872
rect 71 550 129 583
rect 71 516 83 550
rect 117 516 129 550
rect 71 483 129 516
rect 0 77 690 96
rect 0 43 90 77
rect 600 43 690 77
rect 0 0 690 43
<< labels >>
rlabel metal1 188 1461 496 1507 0 A
port 1 nsew signal input
rlabel metal1 71 483 129 583 0 B
port 2 nsew signal input
rlabel metal1 319 860 365 1124 0 C
port 3 nsew signal output
rlabel metal1 0 1634 60 1730 0 VDD
port 4 nsew power bidirectional
rlabel metal1 0 0 60 96 0 VSS
port 5 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_edge.tcl
<< end >>
