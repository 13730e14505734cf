magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -1260 -1260 3460 3460
<< metal3 >>
rect 0 0 1100 1100
<< mimcap >>
rect 50 950 1050 1050
rect 50 630 470 950
rect 630 630 1050 950
rect 50 470 150 630
rect 950 470 1050 630
rect 50 150 470 470
rect 630 150 1050 470
rect 50 50 1050 150
<< mimcapcontact >>
rect 470 630 630 950
rect 150 470 950 630
rect 470 150 630 470
<< metal4 >>
rect 450 950 650 1100
rect 450 650 470 950
rect 0 630 470 650
rect 630 650 650 950
rect 630 630 1100 650
rect 0 470 150 630
rect 950 470 1100 630
rect 0 450 470 470
rect 450 150 470 450
rect 630 450 1100 470
rect 630 150 650 450
rect 450 0 650 150
<< labels >>
rlabel metal4 0 450 50 650 0 TOP
port 1 nsew signal bidirectional
rlabel metal3 0 0 50 50 0 BOT
port 2 nsew signal bidirectional
<< properties >>
string generator layout/leaves/dt_cap.tcl
<< end >>
