* devices: threshold and off current per micron of the device kinds the cell may use (docs/benches.md, devices)
* 1 um wide each: nfet_01v8_lvt has no model under 0.42 um
.param vdd=1.8
vd  dn  0 0.1
vdp dp  0 {vdd-0.1}
vs  sp  0 {vdd}
vgn g   0 0
vgp gp  sp 0
* minimum-length nfet_01v8, nfet_01v8_lvt and pfet_01v8, and the long pfet_01v8 the cell may use
XN  dn  g  0  0  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdl dnl 0 0.1
XNL dnl g  0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP  dp  gp sp sp sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpl dpl 0 {vdd-0.1}
XPL dpl gp sp sp sky130_fd_pr__pfet_01v8     w=1 l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off current rig: drains at full vdd, gates at the off level
vdo  dno 0 {vdd}
XNO  dno 0 0 0 sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdlo dlo 0 {vdd}
XNLO dlo 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdpo dpo 0 0
XPO  dpo sp sp sp sky130_fd_pr__pfet_01v8  w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdplo dplo 0 0
XPLO dplo sp sp sp sky130_fd_pr__pfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let ioff_n = abs(i(vdo))*1e9
let ioff_nlvt = abs(i(vdlo))*1e9
let ioff_p = abs(i(vdpo))*1e9
let ioff_plong = abs(i(vdplo))*1e9
echo "ioff_n_na_um = $&ioff_n"
echo "ioff_nlvt_na_um = $&ioff_nlvt"
echo "ioff_p_na_um = $&ioff_p"
echo "ioff_plong_na_um = $&ioff_plong"
dc vgn 0 1.2 0.002
meas dc vth_n_v when i(vd)=-6.667e-7
meas dc vth_nlvt_v when i(vdl)=-6.667e-7
let vthn_mv = vth_n_v*1000
let vthnl_mv = vth_nlvt_v*1000
echo "vth_n_mv = $&vthn_mv"
echo "vth_nlvt_mv = $&vthnl_mv"
dc vgp 0 -1.2 -0.002
meas dc vth_p_v when i(vdp)=6.667e-7
meas dc vth_plong_v when i(vdpl)=1e-7
let vthp_mv = -vth_p_v*1000
let vthpl_mv = -vth_plong_v*1000
echo "vth_p_mv = $&vthp_mv"
echo "vth_plong_mv = $&vthpl_mv"
* run profile
rusage all
.endc
.end
