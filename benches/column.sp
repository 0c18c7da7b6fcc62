* column: one bp_column alone under ideal word-line, phase and precharge drive (docs/benches.md, column)
* tmax 0.05 ns: a coarser step rings on SO's read edge
.param vdd=1.8
.param tmax=50p
.csparam tmax={tmax}
vvdd vdd 0 {vdd}
* The column; its own bp_srcctl serves row 0, as in the macro. Rows 1..15's source lines
* VSL1..VSL15 are held at ground: in the macro each comes from another column's bp_srcctl,
* which grounds it in reads, standby and W2 and lifts it only in W1 of its own row's write;
* here rows 1..15 start at '1' and are written '0', so their W1 has nothing to flip and
* ground is what their source control gives them in every other phase. The assisted write
* of '1' over '0' is row 0's, through the column's own, drawn bp_srcctl. (The bench holds
* no cell but bp_column: a cell with no layout of its own would keep its rows on the
* schematic.)
xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vsl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wdb pchb so wwl0 w1 vsl0 vdd 0 bp_column
cso so 0 2f
* Phases: W1 high 5.5 to 15.2 ns of each of the 16 write cycles; WDB (W2 and a '0') high
* 15.6 to 20.0 ns of cycles 1..15, after W1 falls and past the word line's fall
vw1 w1 0 pulse(0 {vdd} 5.3n 0.2n 0.2n 9.7n 20n 16)
vwdb wdb 0 pulse(0 {vdd} 35.4n 0.2n 0.2n 4.4n 20n 15)
* Precharge: off (PCHB high) for the two reads, 1 ns before RWL rises to 0.5 ns after it falls
vpchb pchb 0 pwl(0 0 325n 0 325.2n {vdd} 335.5n {vdd} 335.7n 0 345n 0 345.2n {vdd} 367.5n {vdd} 367.7n 0)
* Rows: write word line k high 6.2 to 19.0 ns of cycle k; read word lines low but RWL15
* (the '0' read, 326.2 to 335.0 ns) and RWL0 (the lone '1', 346.2 to 366.0 ns)
vww0 wwl0 0 pulse(0 {vdd} 6n 0.2n 0.2n 12.8n 1u 1)
vrw0 rwl0 0 pulse(0 {vdd} 346n 0.2n 0.2n 19.8n 1u 1)
vww1 wwl1 0 pulse(0 {vdd} 26n 0.2n 0.2n 12.8n 1u 1)
vrw1 rwl1 0 0
vww2 wwl2 0 pulse(0 {vdd} 46n 0.2n 0.2n 12.8n 1u 1)
vrw2 rwl2 0 0
vww3 wwl3 0 pulse(0 {vdd} 66n 0.2n 0.2n 12.8n 1u 1)
vrw3 rwl3 0 0
vww4 wwl4 0 pulse(0 {vdd} 86n 0.2n 0.2n 12.8n 1u 1)
vrw4 rwl4 0 0
vww5 wwl5 0 pulse(0 {vdd} 106n 0.2n 0.2n 12.8n 1u 1)
vrw5 rwl5 0 0
vww6 wwl6 0 pulse(0 {vdd} 126n 0.2n 0.2n 12.8n 1u 1)
vrw6 rwl6 0 0
vww7 wwl7 0 pulse(0 {vdd} 146n 0.2n 0.2n 12.8n 1u 1)
vrw7 rwl7 0 0
vww8 wwl8 0 pulse(0 {vdd} 166n 0.2n 0.2n 12.8n 1u 1)
vrw8 rwl8 0 0
vww9 wwl9 0 pulse(0 {vdd} 186n 0.2n 0.2n 12.8n 1u 1)
vrw9 rwl9 0 0
vww10 wwl10 0 pulse(0 {vdd} 206n 0.2n 0.2n 12.8n 1u 1)
vrw10 rwl10 0 0
vww11 wwl11 0 pulse(0 {vdd} 226n 0.2n 0.2n 12.8n 1u 1)
vrw11 rwl11 0 0
vww12 wwl12 0 pulse(0 {vdd} 246n 0.2n 0.2n 12.8n 1u 1)
vrw12 rwl12 0 0
vww13 wwl13 0 pulse(0 {vdd} 266n 0.2n 0.2n 12.8n 1u 1)
vrw13 rwl13 0 0
vww14 wwl14 0 pulse(0 {vdd} 286n 0.2n 0.2n 12.8n 1u 1)
vrw14 rwl14 0 0
vww15 wwl15 0 pulse(0 {vdd} 306n 0.2n 0.2n 12.8n 1u 1)
vrw15 rwl15 0 pulse(0 {vdd} 326n 0.2n 0.2n 8.8n 1u 1)
* Every cell starts at the opposite of what it is written (.ic, no uic): cell 0 at '0',
* cells 1..15 at '1' (A is the stored bit, B its inverse)
.ic v(xcol.xc0.a)=0 v(xcol.xc0.b)={vdd}
.ic v(xcol.xc1.a)={vdd} v(xcol.xc2.a)={vdd} v(xcol.xc3.a)={vdd} v(xcol.xc4.a)={vdd} v(xcol.xc5.a)={vdd}
.ic v(xcol.xc6.a)={vdd} v(xcol.xc7.a)={vdd} v(xcol.xc8.a)={vdd} v(xcol.xc9.a)={vdd} v(xcol.xc10.a)={vdd}
.ic v(xcol.xc11.a)={vdd} v(xcol.xc12.a)={vdd} v(xcol.xc13.a)={vdd} v(xcol.xc14.a)={vdd} v(xcol.xc15.a)={vdd}
.ic v(xcol.xc1.b)=0 v(xcol.xc2.b)=0 v(xcol.xc3.b)=0 v(xcol.xc4.b)=0 v(xcol.xc5.b)=0
.ic v(xcol.xc6.b)=0 v(xcol.xc7.b)=0 v(xcol.xc8.b)=0 v(xcol.xc9.b)=0 v(xcol.xc10.b)=0
.ic v(xcol.xc11.b)=0 v(xcol.xc12.b)=0 v(xcol.xc13.b)=0 v(xcol.xc14.b)=0 v(xcol.xc15.b)=0
* Trip rig: RBL to a forcing source through a switch, closed for the DC sweep only
srig xcol.rbl nrig ngate 0 swrig
.model swrig sw vt=0.5 vh=0.1 ron=1 roff=1e13
vrig nrig 0 0
vgate ngate 0 1
.control
save v(vdd) v(so) v(xcol.rbl) v(rwl0) v(rwl15)
+ v(xcol.xc0.a) v(xcol.xc1.a) v(xcol.xc2.a) v(xcol.xc3.a) v(xcol.xc4.a) v(xcol.xc5.a)
+ v(xcol.xc6.a) v(xcol.xc7.a) v(xcol.xc8.a) v(xcol.xc9.a) v(xcol.xc10.a) v(xcol.xc11.a)
+ v(xcol.xc12.a) v(xcol.xc13.a) v(xcol.xc14.a) v(xcol.xc15.a)
* Sense trip. SO falls monotonically as the forced RBL rises: a 0.05 V sweep over 0..2 V
* brackets the crossing, then a 2 mV sweep over the 0.1 V around it sets it: 92 DC points,
* where one 2 mV sweep over all of 0..2 V would take 1,001.
dc vrig 0 2 0.05
let sohalf = v(vdd)[0]/2
let nlast = length(v(so)) - 1
set trip_v = 99
if ((v(so)[0] gt sohalf) and (v(so)[nlast] lt sohalf))
  meas dc rcoarse when v(so)=sohalf fall=1
  set trip_v = "$&rcoarse"
  let flo = rcoarse - 0.05
  let fhi = rcoarse + 0.05
  dc vrig $&flo $&fhi 0.002
  let sohalf = v(vdd)[0]/2
  let nlast = length(v(so)) - 1
  if ((v(so)[0] gt sohalf) and (v(so)[nlast] lt sohalf))
    meas dc rfine when v(so)=sohalf fall=1
    set trip_v = "$&rfine"
  end
end
* kept as a variable: a vector lives in its own plot, and the transient opens another
let trip_mv = $trip_v*1000
echo "trip_mv = $&trip_mv"
set tripmv = "$&trip_mv"
* The transient, with the rig's switch open
alter vgate = 0
tran 50p 370n 0 $&tmax
let npts = length(time)
echo "transient of $&npts time points"
let vh = v(vdd)[0]/2
* Pattern: each A at 324 ns against what was written (cell 0 '1', cells 1..15 '0')
meas tran bit0 find v(xcol.xc0.a) at=324n
meas tran bit1 find v(xcol.xc1.a) at=324n
meas tran bit2 find v(xcol.xc2.a) at=324n
meas tran bit3 find v(xcol.xc3.a) at=324n
meas tran bit4 find v(xcol.xc4.a) at=324n
meas tran bit5 find v(xcol.xc5.a) at=324n
meas tran bit6 find v(xcol.xc6.a) at=324n
meas tran bit7 find v(xcol.xc7.a) at=324n
meas tran bit8 find v(xcol.xc8.a) at=324n
meas tran bit9 find v(xcol.xc9.a) at=324n
meas tran bit10 find v(xcol.xc10.a) at=324n
meas tran bit11 find v(xcol.xc11.a) at=324n
meas tran bit12 find v(xcol.xc12.a) at=324n
meas tran bit13 find v(xcol.xc13.a) at=324n
meas tran bit14 find v(xcol.xc14.a) at=324n
meas tran bit15 find v(xcol.xc15.a) at=324n
let nerr = (bit0 lt vh) + (bit1 gt vh) + (bit2 gt vh) + (bit3 gt vh) + (bit4 gt vh)
let nerr = nerr + (bit5 gt vh) + (bit6 gt vh) + (bit7 gt vh) + (bit8 gt vh) + (bit9 gt vh)
let nerr = nerr + (bit10 gt vh) + (bit11 gt vh) + (bit12 gt vh) + (bit13 gt vh)
let nerr = nerr + (bit14 gt vh) + (bit15 gt vh)
echo "pattern_errors = $&nerr"
* Read of cell 15 ('0'): RWL15's 50 % rise is at 326.1 ns (ideal source); SO's 50 % rise
* is measured only if SO is low as RWL15 starts to rise and high at some point before the
* precharge returns (so that the measure cannot fail), else 99
meas tran sostart find v(so) at=326n
meas tran sopeak max v(so) from=326n to=335.5n
let t_rwl_so_ns = 99
if ((sostart lt vh) and (sopeak gt vh))
  meas tran tsorise when v(so)=vh rise=1 from=326n to=335.5n
  let t_rwl_so_ns = (tsorise - 326.1e-9)*1e9
end
echo "t_rwl_so_ns = $&t_rwl_so_ns"
* The lone '1': RWL0 high from 346.1 to 366.1 ns (50 % points), window to 367.1 ns
meas tran rbllow min v(xcol.rbl) from=346.1n to=367.1n
let rbl_min_mv = rbllow*1000
echo "rbl_min_mv = $&rbl_min_mv"
let margin_mv = rbl_min_mv - $tripmv
echo "margin_mv = $&margin_mv"
* run profile
rusage all
.endc
.end
