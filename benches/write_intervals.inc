* write_intervals.inc: the phase intervals the cell under test sees, one drive named by s (docs/benches.md, write fixtures)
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
