* ============================================================================
* mcml_stand_in.spice    ideal dt_mcml for the mcml bench deck
* ============================================================================

* Each stage filters its input difference through mcml_rc and switches a
* 0.3 V swing below VDD as the filtered difference crosses zero.  With
* mcml_stuck = 1 the outputs hold still, OUTP at VDD and OUTN 0.3 V below.

.subckt dt_mcml inp inn outp outn vbp vctrl vdd vss
BX   x    0 V = v(inp) - v(inn)
RX   x    xf 1k
CX   xf   0 {mcml_rc / 1k}
BP   outp 0 V = v(vdd) - 0.15 + 0.15 * (mcml_stuck ? 1 : tanh(100 * v(xf)))
BN   outn 0 V = v(vdd) - 0.15 - 0.15 * (mcml_stuck ? 1 : tanh(100 * v(xf)))
RB   vbp vctrl 1meg
RS   vdd vss 1meg
.ends
