magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 3468 2892
<< metal1 >>
rect 96 1488 2112 1536
rect 96 144 167 1488
rect 714 1343 766 1349
rect 714 1285 766 1291
rect 802 341 854 347
rect 802 283 854 289
rect 2041 144 2112 1488
rect 96 96 2112 144
<< via1 >>
rect 714 1291 766 1343
rect 802 289 854 341
<< metal2 >>
rect 708 1343 772 1618
rect 708 1291 714 1343
rect 766 1291 772 1343
rect 0 1036 728 1100
rect 0 768 728 864
rect 0 532 728 596
rect 796 289 802 341
rect 854 289 860 341
rect 796 14 860 289
use dt_guard  dt_guard_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_1
timestamp 0
transform 1 0 0 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_2
timestamp 0
transform 1 0 96 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_3
timestamp 0
transform 1 0 96 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_4
timestamp 0
transform 1 0 192 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_5
timestamp 0
transform 1 0 192 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_6
timestamp 0
transform 1 0 288 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_7
timestamp 0
transform 1 0 288 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_8
timestamp 0
transform 1 0 384 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_9
timestamp 0
transform 1 0 384 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_10
timestamp 0
transform 1 0 480 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_11
timestamp 0
transform 1 0 480 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_12
timestamp 0
transform 1 0 576 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_13
timestamp 0
transform 1 0 576 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_14
timestamp 0
transform 1 0 672 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_15
timestamp 0
transform 1 0 672 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_16
timestamp 0
transform 1 0 768 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_17
timestamp 0
transform 1 0 768 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_18
timestamp 0
transform 1 0 864 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_19
timestamp 0
transform 1 0 864 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_20
timestamp 0
transform 1 0 960 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_21
timestamp 0
transform 1 0 960 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_22
timestamp 0
transform 1 0 1056 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_23
timestamp 0
transform 1 0 1056 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_24
timestamp 0
transform 1 0 1152 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_25
timestamp 0
transform 1 0 1152 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_26
timestamp 0
transform 1 0 1248 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_27
timestamp 0
transform 1 0 1248 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_28
timestamp 0
transform 1 0 1344 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_29
timestamp 0
transform 1 0 1344 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_30
timestamp 0
transform 1 0 1440 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_31
timestamp 0
transform 1 0 1440 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_32
timestamp 0
transform 1 0 1536 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_33
timestamp 0
transform 1 0 1536 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_34
timestamp 0
transform 1 0 1632 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_35
timestamp 0
transform 1 0 1632 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_36
timestamp 0
transform 1 0 1728 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_37
timestamp 0
transform 1 0 1728 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_38
timestamp 0
transform 1 0 1824 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_39
timestamp 0
transform 1 0 1824 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_40
timestamp 0
transform 1 0 1920 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_41
timestamp 0
transform 1 0 1920 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_42
timestamp 0
transform 1 0 2016 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_43
timestamp 0
transform 1 0 2016 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_44
timestamp 0
transform 1 0 2112 0 1 0
box 0 0 96 96
use dt_guard  dt_guard_45
timestamp 0
transform 1 0 2112 0 1 1536
box 0 0 96 96
use dt_guard  dt_guard_46
timestamp 0
transform 1 0 0 0 1 96
box 0 0 96 96
use dt_guard  dt_guard_47
timestamp 0
transform 1 0 2112 0 1 96
box 0 0 96 96
use dt_guard  dt_guard_48
timestamp 0
transform 1 0 0 0 1 192
box 0 0 96 96
use dt_guard  dt_guard_49
timestamp 0
transform 1 0 2112 0 1 192
box 0 0 96 96
use dt_guard  dt_guard_50
timestamp 0
transform 1 0 0 0 1 288
box 0 0 96 96
use dt_guard  dt_guard_51
timestamp 0
transform 1 0 2112 0 1 288
box 0 0 96 96
use dt_guard  dt_guard_52
timestamp 0
transform 1 0 0 0 1 384
box 0 0 96 96
use dt_guard  dt_guard_53
timestamp 0
transform 1 0 2112 0 1 384
box 0 0 96 96
use dt_guard  dt_guard_54
timestamp 0
transform 1 0 0 0 1 480
box 0 0 96 96
use dt_guard  dt_guard_55
timestamp 0
transform 1 0 2112 0 1 480
box 0 0 96 96
use dt_guard  dt_guard_56
timestamp 0
transform 1 0 0 0 1 576
box 0 0 96 96
use dt_guard  dt_guard_57
timestamp 0
transform 1 0 2112 0 1 576
box 0 0 96 96
use dt_guard  dt_guard_58
timestamp 0
transform 1 0 0 0 1 672
box 0 0 96 96
use dt_guard  dt_guard_59
timestamp 0
transform 1 0 2112 0 1 672
box 0 0 96 96
use dt_guard  dt_guard_60
timestamp 0
transform 1 0 0 0 1 768
box 0 0 96 96
use dt_guard  dt_guard_61
timestamp 0
transform 1 0 2112 0 1 768
box 0 0 96 96
use dt_guard  dt_guard_62
timestamp 0
transform 1 0 0 0 1 864
box 0 0 96 96
use dt_guard  dt_guard_63
timestamp 0
transform 1 0 2112 0 1 864
box 0 0 96 96
use dt_guard  dt_guard_64
timestamp 0
transform 1 0 0 0 1 960
box 0 0 96 96
use dt_guard  dt_guard_65
timestamp 0
transform 1 0 2112 0 1 960
box 0 0 96 96
use dt_guard  dt_guard_66
timestamp 0
transform 1 0 0 0 1 1056
box 0 0 96 96
use dt_guard  dt_guard_67
timestamp 0
transform 1 0 2112 0 1 1056
box 0 0 96 96
use dt_guard  dt_guard_68
timestamp 0
transform 1 0 0 0 1 1152
box 0 0 96 96
use dt_guard  dt_guard_69
timestamp 0
transform 1 0 2112 0 1 1152
box 0 0 96 96
use dt_guard  dt_guard_70
timestamp 0
transform 1 0 0 0 1 1248
box 0 0 96 96
use dt_guard  dt_guard_71
timestamp 0
transform 1 0 2112 0 1 1248
box 0 0 96 96
use dt_guard  dt_guard_72
timestamp 0
transform 1 0 0 0 1 1344
box 0 0 96 96
use dt_guard  dt_guard_73
timestamp 0
transform 1 0 2112 0 1 1344
box 0 0 96 96
use dt_guard  dt_guard_74
timestamp 0
transform 1 0 0 0 1 1440
box 0 0 96 96
use dt_guard  dt_guard_75
timestamp 0
transform 1 0 2112 0 1 1440
box 0 0 96 96
use dt_pair  dt_pair_0
timestamp 0
transform 1 0 167 0 1 144
box 0 0 1874 1344
<< labels >>
rlabel metal2 0 532 64 596 0 DC
port 1 nsew signal output
rlabel metal2 0 1036 64 1100 0 DCB
port 2 nsew signal output
rlabel metal2 708 1554 772 1618 0 C
port 3 nsew signal input
rlabel metal2 796 14 860 78 0 CB
port 4 nsew signal input
rlabel metal2 0 768 64 864 0 TAIL
port 5 nsew signal bidirectional
rlabel metal1 0 0 96 96 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string generator layout/tilers/dt_pair_ring.tcl
<< end >>
