* bp_rsense: read sense of one column: PMOS precharge, half-latch keeper, skewed sense inverter.
* RBL is precharged high while PCHB is low (CLK low, after RWL has fallen and LAT closed).
* A cell holding '0' pulls RBL down through its read stack; the inverter drives SO high,
* which turns the keeper off. With a '1' read, only the keeper holds RBL against the other
* 15 stacks' leakage and the word-line coupling. Q = not SO in bp_dio.
* Off current per um at ff, 85 C, 1.95 V (one-device runs): pfet_01v8 L=0.15 49 nA,
* L=0.2 0.13 nA, L=0.25 0.005 nA, L=1 0.003 nA. The sense PMOS, the one device here that
* is off in standby (RBL high, SO low), is 0.25 long; precharge and keeper are on there.
.subckt bp_rsense RBL PCHB SO VDD VSS
* MPC: precharge, 0.84/0.15: restores RBL from near 0 V to 90 % in 0.75 ns at 1.5 V, ss, 0 C (lone1
* t_pre_ns), a tenth of the CLK-low half. On in standby, so its short length leaks nothing
* there; off only in reads, where it adds to the keeper.
XMPC RBL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* MK: keeper, 0.42/1: about 13 uA at 1.5 V, ss, 0 C, a tenth of one read stack (135 uA at
* half VDD), so it loses at once; yet over ten thousand times the 15 off stacks' leakage
* (about 1 nA at ff, 85 C), and it brings RBL back to 95 % of VDD 1.1 ns after a WBL fall
* dips it 280 mV through the 4 fF line coupling (ff, 85 C, 1.95 V).
* Long: weak without a narrow device's Vt spread, little gate charge on SO.
XMK  RBL SO   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* MSP/MSN: sense inverter, skewed up by the ratio: MSP 1.26/0.25 strong, for a fast SO rise
* (the read edge), MSN 0.42/1 weak, as SO falls only in precharge. The trip sits at about
* half VDD (0.65 to 0.71 V at 1.5 V cold, 0.92 to 1.0 V at 1.95 V hot): at 1.5 V and slow
* corners the PMOS threshold (0.92 V at 0.25 long, ss, 0 C) caps it near VDD - |Vtp| + 0.1 V
* whatever the ratio. MSP is 0.25 long, not 0.15: 0.006 nA off in standby against 62 nA.
XMSP SO  RBL  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMSN SO  RBL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bp_rsense
