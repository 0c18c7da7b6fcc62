* bp_predec: Pk = 1 when (A1,A0) = k, Gk = 1 when (A3,A2) = k (bp_dec4to16's predecode)
* NOR2 of the true and complement bits: one stage from the register, two at most
* every PMOS hvt: minimum-length pfet_01v8 leaks about 49 nA/um at ff_hot
* load of an output: four NAND3 inputs of bp_wldrv and its bus line in the strip
* junctions: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
.subckt bp_predec A0 A1 A2 A3 P0 P1 P2 P3 G0 G1 G2 G3 VDD VSS
* input inverters: each drives two NOR2 inputs; PMOS 6x the NMOS, so that a complement rises
* soon after a true bit falls (an unselected output glitches for that long)
XMNI0 AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI0 AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNI1 AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI1 AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNI2 AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI2 AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNI3 AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI3 AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
* predecode NOR2: hvt PMOS stack 2 x 2.52 um, so that the selected output rises, at its bus line
* and four NAND3 inputs, within bp_ctrl's t_en at every corner (predec bench);
* a complement's PMOS next to the output: its input rises last, and the stack's middle node
* then holds no charge to dump into the output
XMNP0a P0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP0b P0 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP0a P0s A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPP0b P0 A0 P0s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNP1a P1 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP1b P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP1a P1s A1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPP1b P1 AB0 P1s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNP2a P2 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP2b P2 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP2a P2s A0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPP2b P2 AB1 P2s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNP3a P3 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNP3b P3 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPP3a P3s AB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPP3b P3 AB0 P3s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNG0a G0 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG0b G0 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG0a G0s A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPG0b G0 A2 G0s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNG1a G1 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG1b G1 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG1a G1s A3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPG1b G1 AB2 G1s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNG2a G2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG2b G2 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG2a G2s A2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPG2b G2 AB3 G2s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMNG3a G3 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNG3b G3 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPG3a G3s AB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPG3b G3 AB2 G3s VDD sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends bp_predec
