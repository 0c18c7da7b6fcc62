* write_intervals.inc: the phase intervals that the cell under test sees in the write bench
* (design-review finding 14), the same probes for the sampled deck (write.sp) and for both
* drives of its nominal twin (write_twin.sp). Included inside .control, once a drive, with
* the variable s naming the drive ("r" the macro's real drive, "b" the bounded sources): it
* probes the nets wwl_$s (the row's word line), w1_$s (W1 as bp_ctrl, or its source, drives
* the source control, before the bench's assist switch) and wbl0_$s (the cell's bitline), and
* needs the vectors half (vdd/2) and vd (vdd). Cycle 1 (CLK rising at 0) writes '1' over '0',
* cycle 2 (CLK rising at 20 ns) writes '0' over '1'. Vectors made, in ns:
*   ov_$s   W1's overlap with WWL, cycle 1: W1 falling through vdd/2 less the later of WWL
*           and W1 rising through vdd/2
*   w0_$s   the '0' write's window, cycle 2: WBL0 falling through vdd/2 to WWL falling
*           through 0.45 V (MA's threshold)
*   gd_$s   the rewrite guard, cycle 2: WWL falling through 0.45 V to WBL0 rising through vdd/2
*   er_$s   WWL's rising edge, 10 % to 90 % of vdd, cycle 1
*   ef_$s   WWL's falling edge, 90 % to 10 % of vdd, cycle 2
let v10 = 0.1*vd
let v90 = 0.9*vd
meas tran pwr_{$s} when v(wwl_{$s})=$&half rise=1
meas tran pw1r_{$s} when v(w1_{$s})=$&half rise=1
meas tran pw1f_{$s} when v(w1_{$s})=$&half fall=1
meas tran pbf_{$s} when v(wbl0_{$s})=$&half fall=1 td=20n
meas tran pwf_{$s} when v(wwl_{$s})=0.45 fall=1 td=20n
meas tran pbr_{$s} when v(wbl0_{$s})=$&half rise=1 td=20n
meas tran per_{$s} trig v(wwl_{$s}) val=$&v10 rise=1 targ v(wwl_{$s}) val=$&v90 rise=1
meas tran pef_{$s} trig v(wwl_{$s}) val=$&v90 fall=1 td=20n targ v(wwl_{$s}) val=$&v10 fall=1 td=20n
let pst_{$s} = pwr_{$s} + (pw1r_{$s} - pwr_{$s})*(pw1r_{$s} gt pwr_{$s})
let ov_{$s} = (pw1f_{$s} - pst_{$s})*1e9
let w0_{$s} = (pwf_{$s} - pbf_{$s})*1e9
let gd_{$s} = (pbr_{$s} - pwf_{$s})*1e9
let er_{$s} = per_{$s}*1e9
let ef_{$s} = pef_{$s}*1e9
