* standby: the whole macro with the clock stopped low, WE = RE = 0 (docs/benches.md, standby)
.include rf16x16_top.inc
.include stim/standby.inc
.save v(vdd_s) i(vsup)
+ v(xrf.xcol0.xc0_a) v(xrf.xcol0.xc1_a) v(xrf.xcol0.xc2_a) v(xrf.xcol0.xc3_a) v(xrf.xcol0.xc4_a) v(xrf.xcol0.xc5_a) v(xrf.xcol0.xc6_a) v(xrf.xcol0.xc7_a) v(xrf.xcol0.xc8_a) v(xrf.xcol0.xc9_a) v(xrf.xcol0.xc10_a) v(xrf.xcol0.xc11_a) v(xrf.xcol0.xc12_a) v(xrf.xcol0.xc13_a) v(xrf.xcol0.xc14_a) v(xrf.xcol0.xc15_a) v(xrf.xcol1.xc0_a) v(xrf.xcol1.xc1_a) v(xrf.xcol1.xc2_a) v(xrf.xcol1.xc3_a) v(xrf.xcol1.xc4_a) v(xrf.xcol1.xc5_a) v(xrf.xcol1.xc6_a) v(xrf.xcol1.xc7_a) v(xrf.xcol1.xc8_a) v(xrf.xcol1.xc9_a) v(xrf.xcol1.xc10_a) v(xrf.xcol1.xc11_a) v(xrf.xcol1.xc12_a) v(xrf.xcol1.xc13_a) v(xrf.xcol1.xc14_a) v(xrf.xcol1.xc15_a) v(xrf.xcol2.xc0_a) v(xrf.xcol2.xc1_a) v(xrf.xcol2.xc2_a) v(xrf.xcol2.xc3_a) v(xrf.xcol2.xc4_a) v(xrf.xcol2.xc5_a) v(xrf.xcol2.xc6_a) v(xrf.xcol2.xc7_a) v(xrf.xcol2.xc8_a) v(xrf.xcol2.xc9_a) v(xrf.xcol2.xc10_a) v(xrf.xcol2.xc11_a) v(xrf.xcol2.xc12_a) v(xrf.xcol2.xc13_a) v(xrf.xcol2.xc14_a) v(xrf.xcol2.xc15_a) v(xrf.xcol3.xc0_a) v(xrf.xcol3.xc1_a) v(xrf.xcol3.xc2_a) v(xrf.xcol3.xc3_a) v(xrf.xcol3.xc4_a) v(xrf.xcol3.xc5_a) v(xrf.xcol3.xc6_a) v(xrf.xcol3.xc7_a) v(xrf.xcol3.xc8_a) v(xrf.xcol3.xc9_a) v(xrf.xcol3.xc10_a) v(xrf.xcol3.xc11_a) v(xrf.xcol3.xc12_a) v(xrf.xcol3.xc13_a) v(xrf.xcol3.xc14_a) v(xrf.xcol3.xc15_a) v(xrf.xcol4.xc0_a) v(xrf.xcol4.xc1_a) v(xrf.xcol4.xc2_a) v(xrf.xcol4.xc3_a) v(xrf.xcol4.xc4_a) v(xrf.xcol4.xc5_a) v(xrf.xcol4.xc6_a) v(xrf.xcol4.xc7_a) v(xrf.xcol4.xc8_a) v(xrf.xcol4.xc9_a) v(xrf.xcol4.xc10_a) v(xrf.xcol4.xc11_a) v(xrf.xcol4.xc12_a) v(xrf.xcol4.xc13_a) v(xrf.xcol4.xc14_a) v(xrf.xcol4.xc15_a) v(xrf.xcol5.xc0_a) v(xrf.xcol5.xc1_a) v(xrf.xcol5.xc2_a) v(xrf.xcol5.xc3_a) v(xrf.xcol5.xc4_a) v(xrf.xcol5.xc5_a) v(xrf.xcol5.xc6_a) v(xrf.xcol5.xc7_a) v(xrf.xcol5.xc8_a) v(xrf.xcol5.xc9_a) v(xrf.xcol5.xc10_a) v(xrf.xcol5.xc11_a) v(xrf.xcol5.xc12_a) v(xrf.xcol5.xc13_a) v(xrf.xcol5.xc14_a) v(xrf.xcol5.xc15_a) v(xrf.xcol6.xc0_a) v(xrf.xcol6.xc1_a) v(xrf.xcol6.xc2_a) v(xrf.xcol6.xc3_a) v(xrf.xcol6.xc4_a) v(xrf.xcol6.xc5_a) v(xrf.xcol6.xc6_a) v(xrf.xcol6.xc7_a) v(xrf.xcol6.xc8_a) v(xrf.xcol6.xc9_a) v(xrf.xcol6.xc10_a) v(xrf.xcol6.xc11_a) v(xrf.xcol6.xc12_a) v(xrf.xcol6.xc13_a) v(xrf.xcol6.xc14_a) v(xrf.xcol6.xc15_a) v(xrf.xcol7.xc0_a) v(xrf.xcol7.xc1_a) v(xrf.xcol7.xc2_a) v(xrf.xcol7.xc3_a) v(xrf.xcol7.xc4_a) v(xrf.xcol7.xc5_a) v(xrf.xcol7.xc6_a) v(xrf.xcol7.xc7_a) v(xrf.xcol7.xc8_a) v(xrf.xcol7.xc9_a) v(xrf.xcol7.xc10_a) v(xrf.xcol7.xc11_a) v(xrf.xcol7.xc12_a) v(xrf.xcol7.xc13_a) v(xrf.xcol7.xc14_a) v(xrf.xcol7.xc15_a) v(xrf.xcol8.xc0_a) v(xrf.xcol8.xc1_a) v(xrf.xcol8.xc2_a) v(xrf.xcol8.xc3_a) v(xrf.xcol8.xc4_a) v(xrf.xcol8.xc5_a) v(xrf.xcol8.xc6_a) v(xrf.xcol8.xc7_a) v(xrf.xcol8.xc8_a) v(xrf.xcol8.xc9_a) v(xrf.xcol8.xc10_a) v(xrf.xcol8.xc11_a) v(xrf.xcol8.xc12_a) v(xrf.xcol8.xc13_a) v(xrf.xcol8.xc14_a) v(xrf.xcol8.xc15_a) v(xrf.xcol9.xc0_a) v(xrf.xcol9.xc1_a) v(xrf.xcol9.xc2_a) v(xrf.xcol9.xc3_a) v(xrf.xcol9.xc4_a) v(xrf.xcol9.xc5_a) v(xrf.xcol9.xc6_a) v(xrf.xcol9.xc7_a) v(xrf.xcol9.xc8_a) v(xrf.xcol9.xc9_a) v(xrf.xcol9.xc10_a) v(xrf.xcol9.xc11_a) v(xrf.xcol9.xc12_a) v(xrf.xcol9.xc13_a) v(xrf.xcol9.xc14_a) v(xrf.xcol9.xc15_a) v(xrf.xcol10.xc0_a) v(xrf.xcol10.xc1_a) v(xrf.xcol10.xc2_a) v(xrf.xcol10.xc3_a) v(xrf.xcol10.xc4_a) v(xrf.xcol10.xc5_a) v(xrf.xcol10.xc6_a) v(xrf.xcol10.xc7_a) v(xrf.xcol10.xc8_a) v(xrf.xcol10.xc9_a) v(xrf.xcol10.xc10_a) v(xrf.xcol10.xc11_a) v(xrf.xcol10.xc12_a) v(xrf.xcol10.xc13_a) v(xrf.xcol10.xc14_a) v(xrf.xcol10.xc15_a) v(xrf.xcol11.xc0_a) v(xrf.xcol11.xc1_a) v(xrf.xcol11.xc2_a) v(xrf.xcol11.xc3_a) v(xrf.xcol11.xc4_a) v(xrf.xcol11.xc5_a) v(xrf.xcol11.xc6_a) v(xrf.xcol11.xc7_a) v(xrf.xcol11.xc8_a) v(xrf.xcol11.xc9_a) v(xrf.xcol11.xc10_a) v(xrf.xcol11.xc11_a) v(xrf.xcol11.xc12_a) v(xrf.xcol11.xc13_a) v(xrf.xcol11.xc14_a) v(xrf.xcol11.xc15_a) v(xrf.xcol12.xc0_a) v(xrf.xcol12.xc1_a) v(xrf.xcol12.xc2_a) v(xrf.xcol12.xc3_a) v(xrf.xcol12.xc4_a) v(xrf.xcol12.xc5_a) v(xrf.xcol12.xc6_a) v(xrf.xcol12.xc7_a) v(xrf.xcol12.xc8_a) v(xrf.xcol12.xc9_a) v(xrf.xcol12.xc10_a) v(xrf.xcol12.xc11_a) v(xrf.xcol12.xc12_a) v(xrf.xcol12.xc13_a) v(xrf.xcol12.xc14_a) v(xrf.xcol12.xc15_a) v(xrf.xcol13.xc0_a) v(xrf.xcol13.xc1_a) v(xrf.xcol13.xc2_a) v(xrf.xcol13.xc3_a) v(xrf.xcol13.xc4_a) v(xrf.xcol13.xc5_a) v(xrf.xcol13.xc6_a) v(xrf.xcol13.xc7_a) v(xrf.xcol13.xc8_a) v(xrf.xcol13.xc9_a) v(xrf.xcol13.xc10_a) v(xrf.xcol13.xc11_a) v(xrf.xcol13.xc12_a) v(xrf.xcol13.xc13_a) v(xrf.xcol13.xc14_a) v(xrf.xcol13.xc15_a) v(xrf.xcol14.xc0_a) v(xrf.xcol14.xc1_a) v(xrf.xcol14.xc2_a) v(xrf.xcol14.xc3_a) v(xrf.xcol14.xc4_a) v(xrf.xcol14.xc5_a) v(xrf.xcol14.xc6_a) v(xrf.xcol14.xc7_a) v(xrf.xcol14.xc8_a) v(xrf.xcol14.xc9_a) v(xrf.xcol14.xc10_a) v(xrf.xcol14.xc11_a) v(xrf.xcol14.xc12_a) v(xrf.xcol14.xc13_a) v(xrf.xcol14.xc14_a) v(xrf.xcol14.xc15_a) v(xrf.xcol15.xc0_a) v(xrf.xcol15.xc1_a) v(xrf.xcol15.xc2_a) v(xrf.xcol15.xc3_a) v(xrf.xcol15.xc4_a) v(xrf.xcol15.xc5_a) v(xrf.xcol15.xc6_a) v(xrf.xcol15.xc7_a) v(xrf.xcol15.xc8_a) v(xrf.xcol15.xc9_a) v(xrf.xcol15.xc10_a) v(xrf.xcol15.xc11_a) v(xrf.xcol15.xc12_a) v(xrf.xcol15.xc13_a) v(xrf.xcol15.xc14_a) v(xrf.xcol15.xc15_a)
* 106 cycles to 2130 ns; check grid 1 ns
* trtol 1: at the default the all-ones current moved with the step (finding 19)
.options trtol=1
.param tmax=1n
.tran 1n 2130n 0 {tmax}
.control
run
let npts = length(time)
echo "transient of $&npts time points"
let full = vecmax(v(vdd_s))
let vh = full/2
meas tran iz avg i(vsup) from=200n to=400n
meas tran iz1 avg i(vsup) from=200n to=300n
meas tran iz2 avg i(vsup) from=300n to=400n
meas tran io avg i(vsup) from=1930n to=2130n
meas tran io1 avg i(vsup) from=1930n to=2030n
meas tran io2 avg i(vsup) from=2030n to=2130n
let i_zeros_ua = -iz*1e6
let i_ones_ua = -io*1e6
let i_standby_ua = i_zeros_ua
if i_ones_ua > i_zeros_ua
  let i_standby_ua = i_ones_ua
end
let dz = 100*abs(iz1 - iz2)/abs(iz)
let dones = 100*abs(io1 - io2)/abs(io)
let drift_pct = dz
if dones > dz
  let drift_pct = dones
end
echo "i_zeros_ua = $&i_zeros_ua"
echo "i_ones_ua = $&i_ones_ua"
echo "i_standby_ua = $&i_standby_ua"
echo "drift_pct = $&drift_pct"
linearize v(vdd_s) v(xrf.xcol0.xc0_a) v(xrf.xcol0.xc1_a) v(xrf.xcol0.xc2_a) v(xrf.xcol0.xc3_a) v(xrf.xcol0.xc4_a) v(xrf.xcol0.xc5_a) v(xrf.xcol0.xc6_a) v(xrf.xcol0.xc7_a) v(xrf.xcol0.xc8_a) v(xrf.xcol0.xc9_a) v(xrf.xcol0.xc10_a) v(xrf.xcol0.xc11_a) v(xrf.xcol0.xc12_a) v(xrf.xcol0.xc13_a) v(xrf.xcol0.xc14_a) v(xrf.xcol0.xc15_a) v(xrf.xcol1.xc0_a) v(xrf.xcol1.xc1_a) v(xrf.xcol1.xc2_a) v(xrf.xcol1.xc3_a) v(xrf.xcol1.xc4_a) v(xrf.xcol1.xc5_a) v(xrf.xcol1.xc6_a) v(xrf.xcol1.xc7_a) v(xrf.xcol1.xc8_a) v(xrf.xcol1.xc9_a) v(xrf.xcol1.xc10_a) v(xrf.xcol1.xc11_a) v(xrf.xcol1.xc12_a) v(xrf.xcol1.xc13_a) v(xrf.xcol1.xc14_a) v(xrf.xcol1.xc15_a) v(xrf.xcol2.xc0_a) v(xrf.xcol2.xc1_a) v(xrf.xcol2.xc2_a) v(xrf.xcol2.xc3_a) v(xrf.xcol2.xc4_a) v(xrf.xcol2.xc5_a) v(xrf.xcol2.xc6_a) v(xrf.xcol2.xc7_a) v(xrf.xcol2.xc8_a) v(xrf.xcol2.xc9_a) v(xrf.xcol2.xc10_a) v(xrf.xcol2.xc11_a) v(xrf.xcol2.xc12_a) v(xrf.xcol2.xc13_a) v(xrf.xcol2.xc14_a) v(xrf.xcol2.xc15_a) v(xrf.xcol3.xc0_a) v(xrf.xcol3.xc1_a) v(xrf.xcol3.xc2_a) v(xrf.xcol3.xc3_a) v(xrf.xcol3.xc4_a) v(xrf.xcol3.xc5_a) v(xrf.xcol3.xc6_a) v(xrf.xcol3.xc7_a) v(xrf.xcol3.xc8_a) v(xrf.xcol3.xc9_a) v(xrf.xcol3.xc10_a) v(xrf.xcol3.xc11_a) v(xrf.xcol3.xc12_a) v(xrf.xcol3.xc13_a) v(xrf.xcol3.xc14_a) v(xrf.xcol3.xc15_a) v(xrf.xcol4.xc0_a) v(xrf.xcol4.xc1_a) v(xrf.xcol4.xc2_a) v(xrf.xcol4.xc3_a) v(xrf.xcol4.xc4_a) v(xrf.xcol4.xc5_a) v(xrf.xcol4.xc6_a) v(xrf.xcol4.xc7_a) v(xrf.xcol4.xc8_a) v(xrf.xcol4.xc9_a) v(xrf.xcol4.xc10_a) v(xrf.xcol4.xc11_a) v(xrf.xcol4.xc12_a) v(xrf.xcol4.xc13_a) v(xrf.xcol4.xc14_a) v(xrf.xcol4.xc15_a) v(xrf.xcol5.xc0_a) v(xrf.xcol5.xc1_a) v(xrf.xcol5.xc2_a) v(xrf.xcol5.xc3_a) v(xrf.xcol5.xc4_a) v(xrf.xcol5.xc5_a) v(xrf.xcol5.xc6_a) v(xrf.xcol5.xc7_a) v(xrf.xcol5.xc8_a) v(xrf.xcol5.xc9_a) v(xrf.xcol5.xc10_a) v(xrf.xcol5.xc11_a) v(xrf.xcol5.xc12_a) v(xrf.xcol5.xc13_a) v(xrf.xcol5.xc14_a) v(xrf.xcol5.xc15_a) v(xrf.xcol6.xc0_a) v(xrf.xcol6.xc1_a) v(xrf.xcol6.xc2_a) v(xrf.xcol6.xc3_a) v(xrf.xcol6.xc4_a) v(xrf.xcol6.xc5_a) v(xrf.xcol6.xc6_a) v(xrf.xcol6.xc7_a) v(xrf.xcol6.xc8_a) v(xrf.xcol6.xc9_a) v(xrf.xcol6.xc10_a) v(xrf.xcol6.xc11_a) v(xrf.xcol6.xc12_a) v(xrf.xcol6.xc13_a) v(xrf.xcol6.xc14_a) v(xrf.xcol6.xc15_a) v(xrf.xcol7.xc0_a) v(xrf.xcol7.xc1_a) v(xrf.xcol7.xc2_a) v(xrf.xcol7.xc3_a) v(xrf.xcol7.xc4_a) v(xrf.xcol7.xc5_a) v(xrf.xcol7.xc6_a) v(xrf.xcol7.xc7_a) v(xrf.xcol7.xc8_a) v(xrf.xcol7.xc9_a) v(xrf.xcol7.xc10_a) v(xrf.xcol7.xc11_a) v(xrf.xcol7.xc12_a) v(xrf.xcol7.xc13_a) v(xrf.xcol7.xc14_a) v(xrf.xcol7.xc15_a) v(xrf.xcol8.xc0_a) v(xrf.xcol8.xc1_a) v(xrf.xcol8.xc2_a) v(xrf.xcol8.xc3_a) v(xrf.xcol8.xc4_a) v(xrf.xcol8.xc5_a) v(xrf.xcol8.xc6_a) v(xrf.xcol8.xc7_a) v(xrf.xcol8.xc8_a) v(xrf.xcol8.xc9_a) v(xrf.xcol8.xc10_a) v(xrf.xcol8.xc11_a) v(xrf.xcol8.xc12_a) v(xrf.xcol8.xc13_a) v(xrf.xcol8.xc14_a) v(xrf.xcol8.xc15_a) v(xrf.xcol9.xc0_a) v(xrf.xcol9.xc1_a) v(xrf.xcol9.xc2_a) v(xrf.xcol9.xc3_a) v(xrf.xcol9.xc4_a) v(xrf.xcol9.xc5_a) v(xrf.xcol9.xc6_a) v(xrf.xcol9.xc7_a) v(xrf.xcol9.xc8_a) v(xrf.xcol9.xc9_a) v(xrf.xcol9.xc10_a) v(xrf.xcol9.xc11_a) v(xrf.xcol9.xc12_a) v(xrf.xcol9.xc13_a) v(xrf.xcol9.xc14_a) v(xrf.xcol9.xc15_a) v(xrf.xcol10.xc0_a) v(xrf.xcol10.xc1_a) v(xrf.xcol10.xc2_a) v(xrf.xcol10.xc3_a) v(xrf.xcol10.xc4_a) v(xrf.xcol10.xc5_a) v(xrf.xcol10.xc6_a) v(xrf.xcol10.xc7_a) v(xrf.xcol10.xc8_a) v(xrf.xcol10.xc9_a) v(xrf.xcol10.xc10_a) v(xrf.xcol10.xc11_a) v(xrf.xcol10.xc12_a) v(xrf.xcol10.xc13_a) v(xrf.xcol10.xc14_a) v(xrf.xcol10.xc15_a) v(xrf.xcol11.xc0_a) v(xrf.xcol11.xc1_a) v(xrf.xcol11.xc2_a) v(xrf.xcol11.xc3_a) v(xrf.xcol11.xc4_a) v(xrf.xcol11.xc5_a) v(xrf.xcol11.xc6_a) v(xrf.xcol11.xc7_a) v(xrf.xcol11.xc8_a) v(xrf.xcol11.xc9_a) v(xrf.xcol11.xc10_a) v(xrf.xcol11.xc11_a) v(xrf.xcol11.xc12_a) v(xrf.xcol11.xc13_a) v(xrf.xcol11.xc14_a) v(xrf.xcol11.xc15_a) v(xrf.xcol12.xc0_a) v(xrf.xcol12.xc1_a) v(xrf.xcol12.xc2_a) v(xrf.xcol12.xc3_a) v(xrf.xcol12.xc4_a) v(xrf.xcol12.xc5_a) v(xrf.xcol12.xc6_a) v(xrf.xcol12.xc7_a) v(xrf.xcol12.xc8_a) v(xrf.xcol12.xc9_a) v(xrf.xcol12.xc10_a) v(xrf.xcol12.xc11_a) v(xrf.xcol12.xc12_a) v(xrf.xcol12.xc13_a) v(xrf.xcol12.xc14_a) v(xrf.xcol12.xc15_a) v(xrf.xcol13.xc0_a) v(xrf.xcol13.xc1_a) v(xrf.xcol13.xc2_a) v(xrf.xcol13.xc3_a) v(xrf.xcol13.xc4_a) v(xrf.xcol13.xc5_a) v(xrf.xcol13.xc6_a) v(xrf.xcol13.xc7_a) v(xrf.xcol13.xc8_a) v(xrf.xcol13.xc9_a) v(xrf.xcol13.xc10_a) v(xrf.xcol13.xc11_a) v(xrf.xcol13.xc12_a) v(xrf.xcol13.xc13_a) v(xrf.xcol13.xc14_a) v(xrf.xcol13.xc15_a) v(xrf.xcol14.xc0_a) v(xrf.xcol14.xc1_a) v(xrf.xcol14.xc2_a) v(xrf.xcol14.xc3_a) v(xrf.xcol14.xc4_a) v(xrf.xcol14.xc5_a) v(xrf.xcol14.xc6_a) v(xrf.xcol14.xc7_a) v(xrf.xcol14.xc8_a) v(xrf.xcol14.xc9_a) v(xrf.xcol14.xc10_a) v(xrf.xcol14.xc11_a) v(xrf.xcol14.xc12_a) v(xrf.xcol14.xc13_a) v(xrf.xcol14.xc14_a) v(xrf.xcol14.xc15_a) v(xrf.xcol15.xc0_a) v(xrf.xcol15.xc1_a) v(xrf.xcol15.xc2_a) v(xrf.xcol15.xc3_a) v(xrf.xcol15.xc4_a) v(xrf.xcol15.xc5_a) v(xrf.xcol15.xc6_a) v(xrf.xcol15.xc7_a) v(xrf.xcol15.xc8_a) v(xrf.xcol15.xc9_a) v(xrf.xcol15.xc10_a) v(xrf.xcol15.xc11_a) v(xrf.xcol15.xc12_a) v(xrf.xcol15.xc13_a) v(xrf.xcol15.xc14_a) v(xrf.xcol15.xc15_a)
* linearize makes a new plot: the levels are taken again in it
let full = vecmax(v(vdd_s))
let vh = full/2
let pattern_errors = 0
let iz_end = 400
let io_end = 2129
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let pattern_errors = pattern_errors + (v(xrf.xcol{$k}.xc{$j}_a)[iz_end] gt vh) + (v(xrf.xcol{$k}.xc{$j}_a)[io_end] lt vh)
  end
end
echo "pattern_errors = $&pattern_errors"
rusage all
.endc
.end
