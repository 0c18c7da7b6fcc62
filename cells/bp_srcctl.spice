* bp_srcctl: per-row driver-source control (first cut).
* VSL is grounded by MSW except while WWL and W1 are both high; then only the
* diode-connected MD holds VSL, about one threshold up.
.subckt bp_srcctl WWL W1 VSL VDD VSS
* NAND2 of WWL and W1 drives the switch: G low only while both are high.
XMPA G WWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPB G W1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNA G WWL N1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNB N1 W1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* MSW: grounds VSL in read, standby and W2; 2 um so that 16 cells' MN1 see near 0 V.
XMSW VSL G VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MD: diode-connected, holds VSL about one threshold up while the row is written in W1.
XMD  VSL VSL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bp_srcctl
