.subckt essfir inp inn vcm clk pd iref rctrim0 rctrim1 rctrim2 dout ready VDD VSS

* clock and power-up
xclk clk pd ck VDD VSS clkbuf
xpor por VDD VSS poweron
xseq ck pd por bias_en rst_int ready bypass VDD VSS sequencer
xbias bias_en vbn vbp vcm VDD VSS bias

* loop filter
xint1 inp inn sp sn x1p x1n x2p x2n rst_int rctrim0 rctrim1 rctrim2 vcm vbn vbp VDD VSS integ1
xint2 x1p x1n x2p x2n rst_int rctrim0 rctrim1 rctrim2 vcm vbn vbp VDD VSS integ2
xsum x1p x1n x2p x2n yp yn VDD VSS summer

* quantizer
xcmp yp yn ck c cb vbn VDD VSS comparator

* tap chain and main fir dac into the first summing nodes
xmir iref pd bypass vndac vpdac VDD VSS dac_mirror
xcore c ck pd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout VDD VSS firdac

* compensation dac into the summer, every tap positive
xcdac1 yp yn q1 q1b vndac vpdac VDD VSS cdac_cell ratio={cdac_ratio1}
xcdac2 yp yn q2 q2b vndac vpdac VDD VSS cdac_cell ratio={cdac_ratio2}
xcdac3 yp yn q3 q3b vndac vpdac VDD VSS cdac_cell ratio={cdac_ratio3}
xcdac4 yp yn q4 q4b vndac vpdac VDD VSS cdac_cell ratio={cdac_ratio4}

xwire sp sn x1p x1n x2p x2n yp yn ck c cb q1 q1b q2 q2b q3 q3b q4 q4b
+ vbn vbp vcm vndac vpdac rst_int bias_en dout ready VSS wires
.ends essfir
