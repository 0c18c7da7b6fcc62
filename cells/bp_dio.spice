* bp_dio: one bit of data I/O (first cut). Kit cells, pins VGND VNB VPB VPWR = VSS VSS VDD VDD.
*   D register on CLK rising (dfxbp: Q_N gives not Dq with no extra stage).
*   WDB = W2 and not Dq: drives bp_wdrv (WBL = not WDB), so a '0' bit pulls WBL low in W2 only.
*   Q latch transparent while LAT is high (read cycles, CLK high), holds Q otherwise; Q = not SO.
.subckt bp_dio CLK D W2 SO LAT WDB Q VDD VSS
XFD  CLK D VSS VSS VDD VDD DQ DQN sky130_fd_sc_hd__dfxbp_1
* and2_1: WDB drives only bp_wdrv's gates (2 um, about 4 fF)
XGW  W2 DQN VSS VSS VDD VDD WDB sky130_fd_sc_hd__and2_1
* latch: holds SO's value while LAT is low
XLQ  SO LAT VSS VSS VDD VDD QL sky130_fd_sc_hd__dlxtp_1
* output buffer: inv_4 drives 20 fF within the 0.8 ns SO-to-Q budget (inv_2 gave 0.68 ns at
* ss_cold 1.5 V, too close)
XBQ  QL VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_4
.ends bp_dio
