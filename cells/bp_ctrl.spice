* bp_ctrl: input registers and clock phases (architecture, Phases); CLK rises at 0, falls at 10 ns
* kit cells sky130_fd_sc_hd, pins VGND VNB VPB VPWR = VSS VSS VDD VDD
*   CK   = CLK buffered
*   CKD  = CK delayed by t_en: the write address has settled at the predecoder
*   PCH  = not (CLK or CKD): read-latch gate, t_en after CLK falls (RWL low) to CLK rise
*   CKW  = CK delayed by t_W2: the W2 delay element; WEN ends when it falls
*   WENX = WEN delayed by t_x: W2 ends after the decoder has pulled WWL below threshold
*   REN  = REQ and CK                RWL from CLK rise to CLK fall
*   LAT  = REQ and CK                Q latch open only in read cycles
*   PCHB = CLK or CKD                precharge off while CLK is high, on t_en after it falls
*   WEN  = WEQ and (CKD or CKW)      WWL from t_en to 10 ns + t_W2
*   W1   = WEQ and CK and CKD        all WBL high, the row's VSL lifted, t_en to 10 ns
*   W2   = not CKD and WENX          '0' bits' WBL low, 10 ns + t_en to 10 ns + t_W2 + t_x
* WE, WA: flops on CLK rising, so WWL is held through W2.
* RE, RA: latches closed from CLK rise to t_en after CLK falls: the read address is at the
* predecoder before CLK rises, so REN follows CLK directly (the read budget).
.subckt bp_ctrl CLK WE RE WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3 WAQ0 WAQ1 WAQ2 WAQ3 RAQ0 RAQ1 RAQ2 RAQ3 WEN REN W1 W2 LAT PCHB VDD VSS
* ---- clock buffer: CLK pin sees one clkbuf input; CK feeds 5 flops, 5 latch gates, the phase gates
XCB  CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_4
* ---- write-port flops on CLK rising (dfxtp_2: each address bit drives a decoder input)
XFWE CK WE  VSS VSS VDD VDD WEQ  sky130_fd_sc_hd__dfxtp_1
XFW0 CK WA0 VSS VSS VDD VDD WAQ0 sky130_fd_sc_hd__dfxtp_2
XFW1 CK WA1 VSS VSS VDD VDD WAQ1 sky130_fd_sc_hd__dfxtp_2
XFW2 CK WA2 VSS VSS VDD VDD WAQ2 sky130_fd_sc_hd__dfxtp_2
XFW3 CK WA3 VSS VSS VDD VDD WAQ3 sky130_fd_sc_hd__dfxtp_2
* ---- read-port latches, transparent while PCH is high, closed from CLK rise to CLK fall + t_en
XLRE RE  PCH VSS VSS VDD VDD REQ  sky130_fd_sc_hd__dlxtp_1
XLR0 RA0 PCH VSS VSS VDD VDD RAQ0 sky130_fd_sc_hd__dlxtp_1
XLR1 RA1 PCH VSS VSS VDD VDD RAQ1 sky130_fd_sc_hd__dlxtp_1
XLR2 RA2 PCH VSS VSS VDD VDD RAQ2 sky130_fd_sc_hd__dlxtp_1
XLR3 RA3 PCH VSS VSS VDD VDD RAQ3 sky130_fd_sc_hd__dlxtp_1
* ---- t_en: longer than flop clock-to-Q plus two predecode stages at every corner (tracks them:
* same kit devices); also longer than RWL's fall below threshold after CLK falls (PCHB waits).
XDE1 CK  VSS VSS VDD VDD CE1 sky130_fd_sc_hd__clkbuf_1
XDE2 CE1 VSS VSS VDD VDD CE2 sky130_fd_sc_hd__clkbuf_1
XDE3 CE2 VSS VSS VDD VDD CE3 sky130_fd_sc_hd__clkbuf_1
XDE4 CE3 VSS VSS VDD VDD CE4 sky130_fd_sc_hd__clkbuf_1
XDE5 CE4 VSS VSS VDD VDD CE5 sky130_fd_sc_hd__clkbuf_1
XDE6 CE5 VSS VSS VDD VDD CKD sky130_fd_sc_hd__clkbuf_1
* PCH: NOR2 straight from the CLK pin, so that PCHB turns the precharge off two stages after
* CLK, ahead of RWL (six stages after CLK); nor2_4 drives the five latch gates and inv_16
XOL  CLK CKD VSS VSS VDD VDD PCH sky130_fd_sc_hd__nor2_4
* ---- t_W2, THE W2 DELAY ELEMENT: W2's width is about t_W2 + t_x - t_en, about t_W2. Each
* dlygate4sd3_1 adds about 0.4 ns at tt 1.8 V and 0.65 ns at ss_cold 1.5 V: add or remove
* stages here (the write core's). Seven stages: W2 about 3.5 ns at ss_cold 1.5 V.
XDW1 CK  VSS VSS VDD VDD CW1 sky130_fd_sc_hd__dlygate4sd3_1
XDW2 CW1 VSS VSS VDD VDD CW2 sky130_fd_sc_hd__dlygate4sd3_1
XDW3 CW2 VSS VSS VDD VDD CW3 sky130_fd_sc_hd__dlygate4sd3_1
XDW4 CW3 VSS VSS VDD VDD CW4 sky130_fd_sc_hd__dlygate4sd3_1
XDW5 CW4 VSS VSS VDD VDD CW5 sky130_fd_sc_hd__dlygate4sd3_1
XDW6 CW5 VSS VSS VDD VDD CW6 sky130_fd_sc_hd__dlygate4sd3_1
XDW7 CW6 VSS VSS VDD VDD CKW sky130_fd_sc_hd__dlygate4sd3_1
* ---- t_x: from WEN, the decoder takes NAND3 and driver to pull WWL below threshold; W2 waits
* four stages more here (plus its own NAND2 and inverter) before any WBL may rise
XDX1 WEN VSS VSS VDD VDD CX1 sky130_fd_sc_hd__clkbuf_1
XDX2 CX1 VSS VSS VDD VDD CX2 sky130_fd_sc_hd__clkbuf_1
XDX3 CX2 VSS VSS VDD VDD CX3 sky130_fd_sc_hd__clkbuf_1
XDX4 CX3 VSS VSS VDD VDD WENX sky130_fd_sc_hd__clkbuf_1
XIDB CKD VSS VSS VDD VDD CKDB sky130_fd_sc_hd__inv_1
* ---- REN: nand + inv_4 drives 16 NAND3 inputs of the read decoder (about 80 fF with wire)
XGRN REQ CK VSS VSS VDD VDD RENB sky130_fd_sc_hd__nand2_2
XBRN RENB VSS VSS VDD VDD REN sky130_fd_sc_hd__inv_4
* ---- LAT: its own gate, drives 16 bp_dio latch gates (about 40 fF with wire)
XGLT REQ CK VSS VSS VDD VDD LATB sky130_fd_sc_hd__nand2_1
XBLT LATB VSS VSS VDD VDD LAT sky130_fd_sc_hd__inv_4
* ---- PCHB: inverter of PCH to 16 precharge PMOS gates (about 100 fF with wire); inv_16 so
* that the precharge PMOS are fully off before RWL reaches threshold
XBPC PCH VSS VSS VDD VDD PCHB sky130_fd_sc_hd__inv_16
* ---- WEN: o21ai + inv_4 drives 16 NAND3 inputs of the write decoder
XGWN CKD CKW WEQ VSS VSS VDD VDD WENB sky130_fd_sc_hd__o21ai_2
XBWN WENB VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_4
* ---- W1: to 16 bp_srcctl (NAND2 inputs, about 40 fF with wire)
XGW1 WEQ CK CKD VSS VSS VDD VDD W1B sky130_fd_sc_hd__nand3_1
XBW1 W1B VSS VSS VDD VDD W1 sky130_fd_sc_hd__inv_4
* ---- W2: to 16 bp_dio (and2 inputs, about 40 fF with wire)
XGW2 CKDB WENX VSS VSS VDD VDD W2B sky130_fd_sc_hd__nand2_1
XBW2 W2B VSS VSS VDD VDD W2 sky130_fd_sc_hd__inv_4
.ends bp_ctrl
