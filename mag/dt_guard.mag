magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 1356 1356
<< psubdiff >>
rect 0 65 96 96
rect 0 31 30 65
rect 66 31 96 65
rect 0 0 96 31
<< psubdiffcont >>
rect 30 31 66 65
<< locali >>
rect 0 65 96 96
rect 0 31 30 65
rect 66 31 96 65
rect 0 0 96 31
<< viali >>
rect 30 31 66 65
<< metal1 >>
rect 0 65 96 96
rect 0 31 30 65
rect 66 31 96 65
rect 0 0 96 31
<< labels >>
rlabel metal1 0 0 96 96 0 VSS
port 1 nsew ground bidirectional
<< properties >>
string generator layout/leaves/dt_guard.tcl
<< end >>
