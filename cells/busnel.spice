.subckt busnel inp inn outp outn iref gnd vdd vss
xia inp inn outp outn iref iref gnd vdd vss x1 x1 x2 x2 fd fd busnel_ia
.ends busnel
