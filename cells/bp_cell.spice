* bp_cell: 5T single-ended write core with a 2T read buffer.
* Stored bit = A. Write through MA from WBL; INV1 (MP1/MN1) drives A from B with
* MN1's source on the row's VSL; INV2 (MP2/MN2) drives B from A, trip skewed low.
* Read: RBL falls through MR1 (gate RWL) and MR2 (gate B) when A = 0.
* The write of '1' over '0' (W1, VSL lifted): MA lifts A to a plateau near VDD minus its
* threshold with body effect (about 0.75 V at 1.5 V, fs, 0 C, DC); INV2's trip must sit well
* below it (DC write margin >= 100 mV in the worst of 200 samples), so INV2 is skewed low:
* wide lvt MN2 against a long, weak MP2. The hold lobe of '0' is about the trip, with
* 250 mV or more to spare, so the skew is bound by the '0' write's B rise (MP2) and the
* standby leakage of MN2, not by hold.
* Drawing: every device is one finger but MA and MN2 (two each); MA's fingers and MN1 share
* one diffusion, and MR1 and MR2 their middle node R.
* Junctions: 0.29 um of diffusion beside each gate (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
.subckt bp_cell WWL WBL RWL RBL VSL VDD VSS
* MA: access, two 0.85/0.15 fingers either side of one shared WBL strip (1.7 um in all):
* the W1 plateau rides MA's threshold, and at 1.35 V, fs, 0 C one 0.8 um finger left A so
* little above INV2's trip that B fell in up to 10 ns, past W1 (the vmin bench's samples,
* docs/failures.md). The second finger's A strip is MN1's drain.
XMAa A   WWL WBL VSS sky130_fd_pr__nfet_01v8     w=0.85 l=0.15 ad=0.247 as=0.123 pd=2.28 ps=1.14
XMAb A   WWL WBL VSS sky130_fd_pr__nfet_01v8     w=0.85 l=0.15 ad=0.123 as=0.123 pd=1.14 ps=1.14
* MN1: A's pull-down, source on VSL (lifted in W1); 0.85/0.15, the fingers' height, so
* that the three share one diffusion; with VSL lifted its strength hardly moves the write.
XMN1 A   B   VSL VSS sky130_fd_pr__nfet_01v8     w=0.85 l=0.15 ad=0.123 as=0.247 pd=1.14 ps=2.28
* MP1: A's pull-up, 0.42/0.5: weak enough that MA wins the '0' write in W2, and strong enough
* to finish the write of '1' once WWL has fallen (L = 1 left A under vdd/2 5 ns after WWL fell
* in some samples at 1.35 V, fs, 0 C).
XMP1 A   B   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* MN2: B's pull-down, lvt, 4/0.15 in all: skews INV2's trip low (564 mV at fs, 0 C, 1.5 V)
* and cuts its sigma. Drawn folded, as two 2 um fingers either side of one shared drain B
* (a 4 um finger would set the cell's height alone); one instance a finger, as the layout
* draws it, since the kit's width bins give a 2 um finger other figures than a 4 um one
* (design-review finding 15): near the trip 0.10 uA/um against 0.15 (fs, 0 C: the trip
* rises 10 mV, the worst DC write margin stays above 100 mV), and off, when A = 0, 2.6 nA/um
* against 0.9 (ff, 85 C, 1.95 V: 10 nA a cell, some 2.6 uA of the macro's standby, within
* its 6 uA). Three 2 um fingers would bring the trip back at 15 nA a cell; four 1 um
* fingers leak least (0.4 nA/um) but put the trip near 580 mV (the design review's run). Sources are outer strips
* (0.29 W, 2 (W + 0.29)); the shared drain strip is split between the two fingers.
XMN2a B  A   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMN2b B  A   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
* MP2: B's pull-up, 0.42/0.5: weak against MN2 for the low trip, yet it raises B within
* about 0.9 ns when A is written '0' in W2 (ss, 0 C, 1.5 V); the trip moves only about 30 mV
* a doubling of MP2 (MN2 is below threshold there). L = 0.5 leaks 0.003 nA off (ff, 85 C).
XMP2 B   A   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* MR1/MR2: read stack, 0.55/0.15 each, wider than minimum, to pull RBL down within the read budget.
XMR1 RBL RWL R   VSS sky130_fd_pr__nfet_01v8     w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
XMR2 R   B   VSS VSS sky130_fd_pr__nfet_01v8     w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends bp_cell
