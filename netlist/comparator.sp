.subckt comparator inp inn ck c cb vbn VDD VSS
xpre inp inn outp outn vbn VDD VSS preamp
xlatch outp outn ck c cb VDD VSS strongarm
.ends
