* The macro as every macro bench sees it: VDD from its source through 10 Ohm
* (the supply current is vsup's), each input through 1 kOhm from its source
* (in the bench's stimulus, benches/stim), and 20 fF on each Q.
.include ../cells/bp_rf16x16.spice
* KLU solves this 3,000-device circuit about 1.7 times faster than the default solver.
.options klu
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 10
XRF clk we wa0 wa1 wa2 wa3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 re ra0 ra1 ra2 ra3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 bp_rf16x16
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
