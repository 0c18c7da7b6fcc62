* lone1: a lone '1' under 15 zeros on one bp_column with its bp_dio bit (docs/benches.md, lone1)
* tmax 0.05 ns: at 0.1 ns the trapezoidal rule rings on SO's read edge
.param vdd=1.8
.param tmax=50p
.csparam tmax={tmax}
vvdd vdd 0 {vdd}
* Column under test; its own bp_srcctl serves row 0, as in the macro
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vsl0 vsl1 vsl2 vsl3 vsl4 vsl5 vsl6 vsl7 vsl8 vsl9 vsl10 vsl11 vsl12 vsl13 vsl14 vsl15 wdb pchb so wwl0 w1 vsl0 vdd 0 bp_column
* The source controls of rows 1..15 (in the macro, the other columns' own)
xsc1 wwl1 w1 vsl1 vdd 0 bp_srcctl
xsc2 wwl2 w1 vsl2 vdd 0 bp_srcctl
xsc3 wwl3 w1 vsl3 vdd 0 bp_srcctl
xsc4 wwl4 w1 vsl4 vdd 0 bp_srcctl
xsc5 wwl5 w1 vsl5 vdd 0 bp_srcctl
xsc6 wwl6 w1 vsl6 vdd 0 bp_srcctl
xsc7 wwl7 w1 vsl7 vdd 0 bp_srcctl
xsc8 wwl8 w1 vsl8 vdd 0 bp_srcctl
xsc9 wwl9 w1 vsl9 vdd 0 bp_srcctl
xsc10 wwl10 w1 vsl10 vdd 0 bp_srcctl
xsc11 wwl11 w1 vsl11 vdd 0 bp_srcctl
xsc12 wwl12 w1 vsl12 vdd 0 bp_srcctl
xsc13 wwl13 w1 vsl13 vdd 0 bp_srcctl
xsc14 wwl14 w1 vsl14 vdd 0 bp_srcctl
xsc15 wwl15 w1 vsl15 vdd 0 bp_srcctl
* Read and write phases, timed as bp_ctrl: CLK high 0 to 10 ns of each cycle
vclk clk 0 pwl(0.000n 0 5.000n 0 5.200n {vdd} 15.000n {vdd} 15.200n 0 25.000n 0 25.200n {vdd} 35.000n {vdd} 35.200n 0 45.000n 0 45.200n {vdd} 55.000n {vdd} 55.200n 0 65.000n 0 65.200n {vdd} 75.000n {vdd} 75.200n 0 85.000n 0 85.200n {vdd} 95.000n {vdd} 95.200n 0 105.000n 0 105.200n {vdd} 115.000n {vdd} 115.200n 0 125.000n 0 125.200n {vdd} 135.000n {vdd} 135.200n 0 145.000n 0 145.200n {vdd} 155.000n {vdd} 155.200n 0 165.000n 0 165.200n {vdd} 175.000n {vdd} 175.200n 0 185.000n 0 185.200n {vdd} 195.000n {vdd} 195.200n 0 205.000n 0 205.200n {vdd} 215.000n {vdd} 215.200n 0 225.000n 0 225.200n {vdd} 235.000n {vdd} 235.200n 0 245.000n 0 245.200n {vdd} 255.000n {vdd} 255.200n 0 265.000n 0 265.200n {vdd} 275.000n {vdd} 275.200n 0 285.000n 0 285.200n {vdd} 295.000n {vdd} 295.200n 0 305.000n 0 305.200n {vdd} 315.000n {vdd} 315.200n 0 325.000n 0 325.200n {vdd} 335.000n {vdd} 335.200n 0 345.000n 0 345.200n {vdd} 367.000n {vdd} 367.200n 0)
vw1 w1 0 pwl(0.000n 0 5.300n 0 5.500n {vdd} 15.200n {vdd} 15.400n 0 25.300n 0 25.500n {vdd} 35.200n {vdd} 35.400n 0 45.300n 0 45.500n {vdd} 55.200n {vdd} 55.400n 0 65.300n 0 65.500n {vdd} 75.200n {vdd} 75.400n 0 85.300n 0 85.500n {vdd} 95.200n {vdd} 95.400n 0 105.300n 0 105.500n {vdd} 115.200n {vdd} 115.400n 0 125.300n 0 125.500n {vdd} 135.200n {vdd} 135.400n 0 145.300n 0 145.500n {vdd} 155.200n {vdd} 155.400n 0 165.300n 0 165.500n {vdd} 175.200n {vdd} 175.400n 0 185.300n 0 185.500n {vdd} 195.200n {vdd} 195.400n 0 205.300n 0 205.500n {vdd} 215.200n {vdd} 215.400n 0 225.300n 0 225.500n {vdd} 235.200n {vdd} 235.400n 0 245.300n 0 245.500n {vdd} 255.200n {vdd} 255.400n 0 265.300n 0 265.500n {vdd} 275.200n {vdd} 275.400n 0 285.300n 0 285.500n {vdd} 295.200n {vdd} 295.400n 0 305.300n 0 305.500n {vdd} 315.200n {vdd} 315.400n 0)
vw2 w2 0 pwl(0.000n 0 15.300n 0 15.500n {vdd} 20.000n {vdd} 20.200n 0 35.300n 0 35.500n {vdd} 40.000n {vdd} 40.200n 0 55.300n 0 55.500n {vdd} 60.000n {vdd} 60.200n 0 75.300n 0 75.500n {vdd} 80.000n {vdd} 80.200n 0 95.300n 0 95.500n {vdd} 100.000n {vdd} 100.200n 0 115.300n 0 115.500n {vdd} 120.000n {vdd} 120.200n 0 135.300n 0 135.500n {vdd} 140.000n {vdd} 140.200n 0 155.300n 0 155.500n {vdd} 160.000n {vdd} 160.200n 0 175.300n 0 175.500n {vdd} 180.000n {vdd} 180.200n 0 195.300n 0 195.500n {vdd} 200.000n {vdd} 200.200n 0 215.300n 0 215.500n {vdd} 220.000n {vdd} 220.200n 0 235.300n 0 235.500n {vdd} 240.000n {vdd} 240.200n 0 255.300n 0 255.500n {vdd} 260.000n {vdd} 260.200n 0 275.300n 0 275.500n {vdd} 280.000n {vdd} 280.200n 0 295.300n 0 295.500n {vdd} 300.000n {vdd} 300.200n 0 315.300n 0 315.500n {vdd} 320.000n {vdd} 320.200n 0)
vwwl0 wwl0 0 pwl(0.000n 0 6.000n 0 6.200n {vdd} 19.000n {vdd} 19.200n 0)
vwwl1 wwl1 0 pwl(0.000n 0 26.000n 0 26.200n {vdd} 39.000n {vdd} 39.200n 0)
vwwl2 wwl2 0 pwl(0.000n 0 46.000n 0 46.200n {vdd} 59.000n {vdd} 59.200n 0)
vwwl3 wwl3 0 pwl(0.000n 0 66.000n 0 66.200n {vdd} 79.000n {vdd} 79.200n 0)
vwwl4 wwl4 0 pwl(0.000n 0 86.000n 0 86.200n {vdd} 99.000n {vdd} 99.200n 0)
vwwl5 wwl5 0 pwl(0.000n 0 106.000n 0 106.200n {vdd} 119.000n {vdd} 119.200n 0)
vwwl6 wwl6 0 pwl(0.000n 0 126.000n 0 126.200n {vdd} 139.000n {vdd} 139.200n 0)
vwwl7 wwl7 0 pwl(0.000n 0 146.000n 0 146.200n {vdd} 159.000n {vdd} 159.200n 0)
vwwl8 wwl8 0 pwl(0.000n 0 166.000n 0 166.200n {vdd} 179.000n {vdd} 179.200n 0)
vwwl9 wwl9 0 pwl(0.000n 0 186.000n 0 186.200n {vdd} 199.000n {vdd} 199.200n 0)
vwwl10 wwl10 0 pwl(0.000n 0 206.000n 0 206.200n {vdd} 219.000n {vdd} 219.200n 0)
vwwl11 wwl11 0 pwl(0.000n 0 226.000n 0 226.200n {vdd} 239.000n {vdd} 239.200n 0)
vwwl12 wwl12 0 pwl(0.000n 0 246.000n 0 246.200n {vdd} 259.000n {vdd} 259.200n 0)
vwwl13 wwl13 0 pwl(0.000n 0 266.000n 0 266.200n {vdd} 279.000n {vdd} 279.200n 0)
vwwl14 wwl14 0 pwl(0.000n 0 286.000n 0 286.200n {vdd} 299.000n {vdd} 299.200n 0)
vwwl15 wwl15 0 pwl(0.000n 0 306.000n 0 306.200n {vdd} 319.000n {vdd} 319.200n 0)
vrwl0 rwl0 0 pwl(0.000n 0 326.000n 0 326.200n {vdd} 335.000n {vdd} 335.200n 0)
vrwl1 rwl1 0 0
vrwl2 rwl2 0 0
vrwl3 rwl3 0 0
vrwl4 rwl4 0 0
vrwl5 rwl5 0 0
vrwl6 rwl6 0 0
vrwl7 rwl7 0 0
vrwl8 rwl8 0 0
vrwl9 rwl9 0 0
vrwl10 rwl10 0 0
vrwl11 rwl11 0 0
vrwl12 rwl12 0 0
vrwl13 rwl13 0 0
vrwl14 rwl14 0 0
vrwl15 rwl15 0 pwl(0.000n 0 346.000n 0 346.200n {vdd} 366.000n {vdd} 366.200n 0)
vpchb pchb 0 pwl(0.000n 0 5.000n 0 5.200n {vdd} 15.500n {vdd} 15.700n 0 25.000n 0 25.200n {vdd} 35.500n {vdd} 35.700n 0 45.000n 0 45.200n {vdd} 55.500n {vdd} 55.700n 0 65.000n 0 65.200n {vdd} 75.500n {vdd} 75.700n 0 85.000n 0 85.200n {vdd} 95.500n {vdd} 95.700n 0 105.000n 0 105.200n {vdd} 115.500n {vdd} 115.700n 0 125.000n 0 125.200n {vdd} 135.500n {vdd} 135.700n 0 145.000n 0 145.200n {vdd} 155.500n {vdd} 155.700n 0 165.000n 0 165.200n {vdd} 175.500n {vdd} 175.700n 0 185.000n 0 185.200n {vdd} 195.500n {vdd} 195.700n 0 205.000n 0 205.200n {vdd} 215.500n {vdd} 215.700n 0 225.000n 0 225.200n {vdd} 235.500n {vdd} 235.700n 0 245.000n 0 245.200n {vdd} 255.500n {vdd} 255.700n 0 265.000n 0 265.200n {vdd} 275.500n {vdd} 275.700n 0 285.000n 0 285.200n {vdd} 295.500n {vdd} 295.700n 0 305.000n 0 305.200n {vdd} 315.500n {vdd} 315.700n 0 325.000n 0 325.200n {vdd} 335.500n {vdd} 335.700n 0 345.000n 0 345.200n {vdd} 367.500n {vdd} 367.700n 0)
vlat lat 0 pwl(0.000n 0 325.300n 0 325.500n {vdd} 334.800n {vdd} 335.000n 0 345.300n 0 345.500n {vdd} 365.800n {vdd} 366.000n 0)
vd d 0 pwl(0.000n 0 300.000n 0 300.200n {vdd} 320.000n {vdd} 320.200n 0)
xdio clk d w2 so lat wdb q vdd 0 bp_dio
cq q 0 20f
* Start every cell at the opposite of what it is written (.ic, no uic), so that each
* write must flip its cell and a skipped write shows in pattern_errors
.ic v(xcol.xc0.a)={vdd} v(xcol.xc0.b)=0
.ic v(xcol.xc1.a)={vdd} v(xcol.xc1.b)=0
.ic v(xcol.xc2.a)={vdd} v(xcol.xc2.b)=0
.ic v(xcol.xc3.a)={vdd} v(xcol.xc3.b)=0
.ic v(xcol.xc4.a)={vdd} v(xcol.xc4.b)=0
.ic v(xcol.xc5.a)={vdd} v(xcol.xc5.b)=0
.ic v(xcol.xc6.a)={vdd} v(xcol.xc6.b)=0
.ic v(xcol.xc7.a)={vdd} v(xcol.xc7.b)=0
.ic v(xcol.xc8.a)={vdd} v(xcol.xc8.b)=0
.ic v(xcol.xc9.a)={vdd} v(xcol.xc9.b)=0
.ic v(xcol.xc10.a)={vdd} v(xcol.xc10.b)=0
.ic v(xcol.xc11.a)={vdd} v(xcol.xc11.b)=0
.ic v(xcol.xc12.a)={vdd} v(xcol.xc12.b)=0
.ic v(xcol.xc13.a)={vdd} v(xcol.xc13.b)=0
.ic v(xcol.xc14.a)={vdd} v(xcol.xc14.b)=0
.ic v(xcol.xc15.a)=0 v(xcol.xc15.b)={vdd}
* Trip rig: a switch from RBL to a forcing source, open in the transient (1e13 Ohm)
strip xcol.rbl nforce nctl 0 swtrip
.model swtrip sw vt=0.5 vh=0.1 ron=1 roff=1e13
vforce nforce 0 0
vctl nctl 0 1
.control
save v(vdd) v(xcol.rbl) v(so) v(rwl0) v(rwl15) v(q) v(xcol.xc0.a) v(xcol.xc1.a) v(xcol.xc2.a) v(xcol.xc3.a) v(xcol.xc4.a) v(xcol.xc5.a) v(xcol.xc6.a) v(xcol.xc7.a) v(xcol.xc8.a) v(xcol.xc9.a) v(xcol.xc10.a) v(xcol.xc11.a) v(xcol.xc12.a) v(xcol.xc13.a) v(xcol.xc14.a) v(xcol.xc15.a)
* trip first: RBL forced through the closed switch, coarse sweep over 0..2 V; then the switch opens
dc vforce 0 2 0.05
let vhd = v(vdd)[0]/2
* SO is high at RBL = 0 and low at 2 V (checked: else trip 99 V, margin void)
let trip = 99
if ((v(so)[0] gt vhd) and (v(so)[length(v(so))-1] lt vhd))
  meas dc tripc when v(so)=vhd fall=1
  let trip = tripc
* fine sweep over the coarse step that holds the crossing (plot dc2), kept if it straddles it
  let tlo = tripc - 0.05
  let thi = tripc + 0.05
  dc vforce $&tlo $&thi 0.002
  let vhd = v(vdd)[0]/2
  let tripf = 99
  if ((v(so)[0] gt vhd) and (v(so)[length(v(so))-1] lt vhd))
    meas dc tripf when v(so)=vhd fall=1
  end
  setplot dc1
  if dc2.tripf lt 99
    let trip = dc2.tripf
  end
end
let trip_mv = trip*1000
echo "trip_mv = $&trip_mv"
set tripv = "$&trip_mv"
alter vctl = 0
tran 50p 373.0n 0 $&tmax
let npts = length(time)
echo "transient of $&npts time points"
let vh = v(vdd)[0]/2
* pattern check, 2 ns before the first read cycle
let perr = 0
meas tran a0 find v(xcol.xc0.a) at=323.0n
if ((a0 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a1 find v(xcol.xc1.a) at=323.0n
if ((a1 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a2 find v(xcol.xc2.a) at=323.0n
if ((a2 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a3 find v(xcol.xc3.a) at=323.0n
if ((a3 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a4 find v(xcol.xc4.a) at=323.0n
if ((a4 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a5 find v(xcol.xc5.a) at=323.0n
if ((a5 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a6 find v(xcol.xc6.a) at=323.0n
if ((a6 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a7 find v(xcol.xc7.a) at=323.0n
if ((a7 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a8 find v(xcol.xc8.a) at=323.0n
if ((a8 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a9 find v(xcol.xc9.a) at=323.0n
if ((a9 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a10 find v(xcol.xc10.a) at=323.0n
if ((a10 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a11 find v(xcol.xc11.a) at=323.0n
if ((a11 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a12 find v(xcol.xc12.a) at=323.0n
if ((a12 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a13 find v(xcol.xc13.a) at=323.0n
if ((a13 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a14 find v(xcol.xc14.a) at=323.0n
if ((a14 gt vh) ne 0)
  let perr = perr + 1
end
meas tran a15 find v(xcol.xc15.a) at=323.0n
if ((a15 gt vh) ne 1)
  let perr = perr + 1
end
echo "pattern_errors = $&perr"
* read of word 0: RWL0's 50 % rise is at a known time (ideal source); SO's 50 % rise is
* measured only when SO does rise in the cycle (guarded, so the measure cannot fail), else 99
meas tran somax max v(so) from=325.0n to=334.9n
let trs = 99
if (somax gt vh)
  meas tran tso when v(so)=vh rise=1 from=325.0n
  let trs = (tso - 326.100e-9)*1e9
end
echo "t_rwl_so_ns = $&trs"
* precharge after the '0' read: PCHB's 50 % fall (known time) to RBL at 90 % of vdd, else 99
meas tran rblpre max v(xcol.rbl) from=335.60n to=345.0n
let tpre = 99
if (rblpre gt 1.8*vh)
  meas tran trbl when v(xcol.rbl)=1.8*vh rise=1 from=335.60n
  let tpre = (trbl - 335.60e-9)*1e9
end
echo "t_pre_ns = $&tpre"
meas tran rblmin min v(xcol.rbl) from=346.10n to=367.10n
let rblmin_mv = rblmin*1000
echo "rbl_min_mv = $&rblmin_mv"
* Q while the lone '1' is read (Q = not SO: vdd expected)
meas tran q1 find v(q) at=365.60n
meas tran q0 find v(q) at=334.50n
let qerr = (q1 lt vh) + (q0 gt vh)
echo "q_errors = $&qerr"
let margin_mv = rblmin_mv - $tripv
echo "margin_mv = $&margin_mv"
rusage all
.endc
.end
