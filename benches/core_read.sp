* core_read: the far column's farthest cell read through the read decoder on the drawn core (docs/benches.md, core_read)
.param vdd=1.5
.param tmax=50p
.param t_ren=3.5n e_ren=0.63n pchb_lead=0.25n e_pchb=0.13n
.csparam tmax={tmax}
.csparam tstop={t_ren+4n}
vvdd vdd 0 {vdd}
xcore 0 0 0 0 0 vdd vdd vdd vdd ren
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pchb so0 so1 so2 so3 so4 so5 so6 so7 so8 so9 so10 so11 so12 so13 so14 so15
+ 0 vdd 0 bp_core
* sense outputs: bp_dio's latch input
cso0 so0 0 2f
cso1 so1 0 2f
cso2 so2 0 2f
cso3 so3 0 2f
cso4 so4 0 2f
cso5 so5 0 2f
cso6 so6 0 2f
cso7 so7 0 2f
cso8 so8 0 2f
cso9 so9 0 2f
cso10 so10 0 2f
cso11 so11 0 2f
cso12 so12 0 2f
cso13 so13 0 2f
cso14 so14 0 2f
cso15 so15 0 2f
* read phase
vren ren 0 pwl(0 0 {t_ren-0.625*e_ren} 0 {t_ren+0.625*e_ren} {vdd})
vpchb pchb 0 pwl(0 0 {t_ren-pchb_lead-0.625*e_pchb} 0 {t_ren-pchb_lead+0.625*e_pchb} {vdd})
* cells: row 15 '0', rows 0..14 '1', on A alone (B follows through the cell's inverter);
* the operating point starts at gmin stepping (docs/failures.md, entry 50)
.options noopiter
.ic v(xcore.xcol0.xc0.a)={vdd} v(xcore.xcol0.xc1.a)={vdd} v(xcore.xcol0.xc2.a)={vdd} v(xcore.xcol0.xc3.a)={vdd} v(xcore.xcol0.xc4.a)={vdd} v(xcore.xcol0.xc5.a)={vdd} v(xcore.xcol0.xc6.a)={vdd} v(xcore.xcol0.xc7.a)={vdd}
.ic v(xcore.xcol0.xc8.a)={vdd} v(xcore.xcol0.xc9.a)={vdd} v(xcore.xcol0.xc10.a)={vdd} v(xcore.xcol0.xc11.a)={vdd} v(xcore.xcol0.xc12.a)={vdd} v(xcore.xcol0.xc13.a)={vdd} v(xcore.xcol0.xc14.a)={vdd} v(xcore.xcol0.xc15.a)=0
.ic v(xcore.xcol1.xc0.a)={vdd} v(xcore.xcol1.xc1.a)={vdd} v(xcore.xcol1.xc2.a)={vdd} v(xcore.xcol1.xc3.a)={vdd} v(xcore.xcol1.xc4.a)={vdd} v(xcore.xcol1.xc5.a)={vdd} v(xcore.xcol1.xc6.a)={vdd} v(xcore.xcol1.xc7.a)={vdd}
.ic v(xcore.xcol1.xc8.a)={vdd} v(xcore.xcol1.xc9.a)={vdd} v(xcore.xcol1.xc10.a)={vdd} v(xcore.xcol1.xc11.a)={vdd} v(xcore.xcol1.xc12.a)={vdd} v(xcore.xcol1.xc13.a)={vdd} v(xcore.xcol1.xc14.a)={vdd} v(xcore.xcol1.xc15.a)=0
.ic v(xcore.xcol2.xc0.a)={vdd} v(xcore.xcol2.xc1.a)={vdd} v(xcore.xcol2.xc2.a)={vdd} v(xcore.xcol2.xc3.a)={vdd} v(xcore.xcol2.xc4.a)={vdd} v(xcore.xcol2.xc5.a)={vdd} v(xcore.xcol2.xc6.a)={vdd} v(xcore.xcol2.xc7.a)={vdd}
.ic v(xcore.xcol2.xc8.a)={vdd} v(xcore.xcol2.xc9.a)={vdd} v(xcore.xcol2.xc10.a)={vdd} v(xcore.xcol2.xc11.a)={vdd} v(xcore.xcol2.xc12.a)={vdd} v(xcore.xcol2.xc13.a)={vdd} v(xcore.xcol2.xc14.a)={vdd} v(xcore.xcol2.xc15.a)=0
.ic v(xcore.xcol3.xc0.a)={vdd} v(xcore.xcol3.xc1.a)={vdd} v(xcore.xcol3.xc2.a)={vdd} v(xcore.xcol3.xc3.a)={vdd} v(xcore.xcol3.xc4.a)={vdd} v(xcore.xcol3.xc5.a)={vdd} v(xcore.xcol3.xc6.a)={vdd} v(xcore.xcol3.xc7.a)={vdd}
.ic v(xcore.xcol3.xc8.a)={vdd} v(xcore.xcol3.xc9.a)={vdd} v(xcore.xcol3.xc10.a)={vdd} v(xcore.xcol3.xc11.a)={vdd} v(xcore.xcol3.xc12.a)={vdd} v(xcore.xcol3.xc13.a)={vdd} v(xcore.xcol3.xc14.a)={vdd} v(xcore.xcol3.xc15.a)=0
.ic v(xcore.xcol4.xc0.a)={vdd} v(xcore.xcol4.xc1.a)={vdd} v(xcore.xcol4.xc2.a)={vdd} v(xcore.xcol4.xc3.a)={vdd} v(xcore.xcol4.xc4.a)={vdd} v(xcore.xcol4.xc5.a)={vdd} v(xcore.xcol4.xc6.a)={vdd} v(xcore.xcol4.xc7.a)={vdd}
.ic v(xcore.xcol4.xc8.a)={vdd} v(xcore.xcol4.xc9.a)={vdd} v(xcore.xcol4.xc10.a)={vdd} v(xcore.xcol4.xc11.a)={vdd} v(xcore.xcol4.xc12.a)={vdd} v(xcore.xcol4.xc13.a)={vdd} v(xcore.xcol4.xc14.a)={vdd} v(xcore.xcol4.xc15.a)=0
.ic v(xcore.xcol5.xc0.a)={vdd} v(xcore.xcol5.xc1.a)={vdd} v(xcore.xcol5.xc2.a)={vdd} v(xcore.xcol5.xc3.a)={vdd} v(xcore.xcol5.xc4.a)={vdd} v(xcore.xcol5.xc5.a)={vdd} v(xcore.xcol5.xc6.a)={vdd} v(xcore.xcol5.xc7.a)={vdd}
.ic v(xcore.xcol5.xc8.a)={vdd} v(xcore.xcol5.xc9.a)={vdd} v(xcore.xcol5.xc10.a)={vdd} v(xcore.xcol5.xc11.a)={vdd} v(xcore.xcol5.xc12.a)={vdd} v(xcore.xcol5.xc13.a)={vdd} v(xcore.xcol5.xc14.a)={vdd} v(xcore.xcol5.xc15.a)=0
.ic v(xcore.xcol6.xc0.a)={vdd} v(xcore.xcol6.xc1.a)={vdd} v(xcore.xcol6.xc2.a)={vdd} v(xcore.xcol6.xc3.a)={vdd} v(xcore.xcol6.xc4.a)={vdd} v(xcore.xcol6.xc5.a)={vdd} v(xcore.xcol6.xc6.a)={vdd} v(xcore.xcol6.xc7.a)={vdd}
.ic v(xcore.xcol6.xc8.a)={vdd} v(xcore.xcol6.xc9.a)={vdd} v(xcore.xcol6.xc10.a)={vdd} v(xcore.xcol6.xc11.a)={vdd} v(xcore.xcol6.xc12.a)={vdd} v(xcore.xcol6.xc13.a)={vdd} v(xcore.xcol6.xc14.a)={vdd} v(xcore.xcol6.xc15.a)=0
.ic v(xcore.xcol7.xc0.a)={vdd} v(xcore.xcol7.xc1.a)={vdd} v(xcore.xcol7.xc2.a)={vdd} v(xcore.xcol7.xc3.a)={vdd} v(xcore.xcol7.xc4.a)={vdd} v(xcore.xcol7.xc5.a)={vdd} v(xcore.xcol7.xc6.a)={vdd} v(xcore.xcol7.xc7.a)={vdd}
.ic v(xcore.xcol7.xc8.a)={vdd} v(xcore.xcol7.xc9.a)={vdd} v(xcore.xcol7.xc10.a)={vdd} v(xcore.xcol7.xc11.a)={vdd} v(xcore.xcol7.xc12.a)={vdd} v(xcore.xcol7.xc13.a)={vdd} v(xcore.xcol7.xc14.a)={vdd} v(xcore.xcol7.xc15.a)=0
.ic v(xcore.xcol8.xc0.a)={vdd} v(xcore.xcol8.xc1.a)={vdd} v(xcore.xcol8.xc2.a)={vdd} v(xcore.xcol8.xc3.a)={vdd} v(xcore.xcol8.xc4.a)={vdd} v(xcore.xcol8.xc5.a)={vdd} v(xcore.xcol8.xc6.a)={vdd} v(xcore.xcol8.xc7.a)={vdd}
.ic v(xcore.xcol8.xc8.a)={vdd} v(xcore.xcol8.xc9.a)={vdd} v(xcore.xcol8.xc10.a)={vdd} v(xcore.xcol8.xc11.a)={vdd} v(xcore.xcol8.xc12.a)={vdd} v(xcore.xcol8.xc13.a)={vdd} v(xcore.xcol8.xc14.a)={vdd} v(xcore.xcol8.xc15.a)=0
.ic v(xcore.xcol9.xc0.a)={vdd} v(xcore.xcol9.xc1.a)={vdd} v(xcore.xcol9.xc2.a)={vdd} v(xcore.xcol9.xc3.a)={vdd} v(xcore.xcol9.xc4.a)={vdd} v(xcore.xcol9.xc5.a)={vdd} v(xcore.xcol9.xc6.a)={vdd} v(xcore.xcol9.xc7.a)={vdd}
.ic v(xcore.xcol9.xc8.a)={vdd} v(xcore.xcol9.xc9.a)={vdd} v(xcore.xcol9.xc10.a)={vdd} v(xcore.xcol9.xc11.a)={vdd} v(xcore.xcol9.xc12.a)={vdd} v(xcore.xcol9.xc13.a)={vdd} v(xcore.xcol9.xc14.a)={vdd} v(xcore.xcol9.xc15.a)=0
.ic v(xcore.xcol10.xc0.a)={vdd} v(xcore.xcol10.xc1.a)={vdd} v(xcore.xcol10.xc2.a)={vdd} v(xcore.xcol10.xc3.a)={vdd} v(xcore.xcol10.xc4.a)={vdd} v(xcore.xcol10.xc5.a)={vdd} v(xcore.xcol10.xc6.a)={vdd} v(xcore.xcol10.xc7.a)={vdd}
.ic v(xcore.xcol10.xc8.a)={vdd} v(xcore.xcol10.xc9.a)={vdd} v(xcore.xcol10.xc10.a)={vdd} v(xcore.xcol10.xc11.a)={vdd} v(xcore.xcol10.xc12.a)={vdd} v(xcore.xcol10.xc13.a)={vdd} v(xcore.xcol10.xc14.a)={vdd} v(xcore.xcol10.xc15.a)=0
.ic v(xcore.xcol11.xc0.a)={vdd} v(xcore.xcol11.xc1.a)={vdd} v(xcore.xcol11.xc2.a)={vdd} v(xcore.xcol11.xc3.a)={vdd} v(xcore.xcol11.xc4.a)={vdd} v(xcore.xcol11.xc5.a)={vdd} v(xcore.xcol11.xc6.a)={vdd} v(xcore.xcol11.xc7.a)={vdd}
.ic v(xcore.xcol11.xc8.a)={vdd} v(xcore.xcol11.xc9.a)={vdd} v(xcore.xcol11.xc10.a)={vdd} v(xcore.xcol11.xc11.a)={vdd} v(xcore.xcol11.xc12.a)={vdd} v(xcore.xcol11.xc13.a)={vdd} v(xcore.xcol11.xc14.a)={vdd} v(xcore.xcol11.xc15.a)=0
.ic v(xcore.xcol12.xc0.a)={vdd} v(xcore.xcol12.xc1.a)={vdd} v(xcore.xcol12.xc2.a)={vdd} v(xcore.xcol12.xc3.a)={vdd} v(xcore.xcol12.xc4.a)={vdd} v(xcore.xcol12.xc5.a)={vdd} v(xcore.xcol12.xc6.a)={vdd} v(xcore.xcol12.xc7.a)={vdd}
.ic v(xcore.xcol12.xc8.a)={vdd} v(xcore.xcol12.xc9.a)={vdd} v(xcore.xcol12.xc10.a)={vdd} v(xcore.xcol12.xc11.a)={vdd} v(xcore.xcol12.xc12.a)={vdd} v(xcore.xcol12.xc13.a)={vdd} v(xcore.xcol12.xc14.a)={vdd} v(xcore.xcol12.xc15.a)=0
.ic v(xcore.xcol13.xc0.a)={vdd} v(xcore.xcol13.xc1.a)={vdd} v(xcore.xcol13.xc2.a)={vdd} v(xcore.xcol13.xc3.a)={vdd} v(xcore.xcol13.xc4.a)={vdd} v(xcore.xcol13.xc5.a)={vdd} v(xcore.xcol13.xc6.a)={vdd} v(xcore.xcol13.xc7.a)={vdd}
.ic v(xcore.xcol13.xc8.a)={vdd} v(xcore.xcol13.xc9.a)={vdd} v(xcore.xcol13.xc10.a)={vdd} v(xcore.xcol13.xc11.a)={vdd} v(xcore.xcol13.xc12.a)={vdd} v(xcore.xcol13.xc13.a)={vdd} v(xcore.xcol13.xc14.a)={vdd} v(xcore.xcol13.xc15.a)=0
.ic v(xcore.xcol14.xc0.a)={vdd} v(xcore.xcol14.xc1.a)={vdd} v(xcore.xcol14.xc2.a)={vdd} v(xcore.xcol14.xc3.a)={vdd} v(xcore.xcol14.xc4.a)={vdd} v(xcore.xcol14.xc5.a)={vdd} v(xcore.xcol14.xc6.a)={vdd} v(xcore.xcol14.xc7.a)={vdd}
.ic v(xcore.xcol14.xc8.a)={vdd} v(xcore.xcol14.xc9.a)={vdd} v(xcore.xcol14.xc10.a)={vdd} v(xcore.xcol14.xc11.a)={vdd} v(xcore.xcol14.xc12.a)={vdd} v(xcore.xcol14.xc13.a)={vdd} v(xcore.xcol14.xc14.a)={vdd} v(xcore.xcol14.xc15.a)=0
.ic v(xcore.xcol15.xc0.a)={vdd} v(xcore.xcol15.xc1.a)={vdd} v(xcore.xcol15.xc2.a)={vdd} v(xcore.xcol15.xc3.a)={vdd} v(xcore.xcol15.xc4.a)={vdd} v(xcore.xcol15.xc5.a)={vdd} v(xcore.xcol15.xc6.a)={vdd} v(xcore.xcol15.xc7.a)={vdd}
.ic v(xcore.xcol15.xc8.a)={vdd} v(xcore.xcol15.xc9.a)={vdd} v(xcore.xcol15.xc10.a)={vdd} v(xcore.xcol15.xc11.a)={vdd} v(xcore.xcol15.xc12.a)={vdd} v(xcore.xcol15.xc13.a)={vdd} v(xcore.xcol15.xc14.a)={vdd} v(xcore.xcol15.xc15.a)=0
.control
save v(vdd) v(ren) v(pchb) v(so0) v(xcore.rwl15) v(xcore.xcol0.rbl)
tran 10p $&tstop 0 $&tmax
let npts = length(time)
echo "transient of $&npts time points"
let vh = v(vdd)[0]/2
meas tran tren when v(ren)=vh rise=1
meas tran sostart find v(so0) at=3n
meas tran sopeak max v(so0) from=3n
let t_ren_so_ns = 99
let t_ren_rwl_ns = 99
let t_rwl_so_ns = 99
if ((sostart lt vh) and (sopeak gt vh))
  meas tran tso when v(so0)=vh rise=1 from=3n
  meas tran trwl when v(xcore.rwl15)=vh rise=1 from=3n
  let t_ren_so_ns = (tso - tren)*1e9
  let t_ren_rwl_ns = (trwl - tren)*1e9
  let t_rwl_so_ns = (tso - trwl)*1e9
end
echo "t_ren_so_ns = $&t_ren_so_ns"
echo "t_ren_rwl_ns = $&t_ren_rwl_ns"
echo "t_rwl_so_ns = $&t_rwl_so_ns"
rusage all
.endc
.end
