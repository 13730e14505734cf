* ============================================================================
* line16_stand_in.spice    ideal dt_line_16 for the line16 bench deck
* ============================================================================

* Stage k crosses k * line_delay after the trigger and swings line_swing<k>
* below VDD.  The outputs of stage line_stuck move together 10 mV apart and
* never cross.  The period and edge are the bench's own.

.subckt line_stage p n params: index=1 size=0.3
.param first  = {line_stuck == index ? vdd - size - 0.01 : vdd}
.param second = {line_stuck == index ? vdd - 0.01 : vdd - size}
VP p 0 pulse({vdd-size} {vdd}    {index*line_delay} {edge} {edge} {period/2-edge} {period})
VN n 0 pulse({first}    {second} {index*line_delay} {edge} {edge} {period/2-edge} {period})
.ends

.subckt dt_line_16 inp inn outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5
+ outp6 outn6 outp7 outn7 outp8 outn8 outp9 outn9 outp10 outn10 outp11 outn11
+ outp12 outn12 outp13 outn13 outp14 outn14 outp15 outn15 outp16 outn16 vbp vctrl vdd vss
X1  outp1  outn1  line_stage index=1  size={line_swing1}
X2  outp2  outn2  line_stage index=2  size={line_swing2}
X3  outp3  outn3  line_stage index=3  size={line_swing3}
X4  outp4  outn4  line_stage index=4  size={line_swing4}
X5  outp5  outn5  line_stage index=5  size={line_swing5}
X6  outp6  outn6  line_stage index=6  size={line_swing6}
X7  outp7  outn7  line_stage index=7  size={line_swing7}
X8  outp8  outn8  line_stage index=8  size={line_swing8}
X9  outp9  outn9  line_stage index=9  size={line_swing9}
X10 outp10 outn10 line_stage index=10 size={line_swing10}
X11 outp11 outn11 line_stage index=11 size={line_swing11}
X12 outp12 outn12 line_stage index=12 size={line_swing12}
X13 outp13 outn13 line_stage index=13 size={line_swing13}
X14 outp14 outn14 line_stage index=14 size={line_swing14}
X15 outp15 outn15 line_stage index=15 size={line_swing15}
X16 outp16 outn16 line_stage index=16 size={line_swing16}
RT inp inn 1meg
RB vbp vctrl 1meg
RS vdd vss 1meg
.ends
