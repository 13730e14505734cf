magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 96 80
<< labels >>
rlabel metal1 0 0 96 80 0 VSS
port 1 nsew ground bidirectional
<< end >>
