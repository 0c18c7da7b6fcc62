* write_stim.inc: ideal phase sources in place of write_drive.inc (bp_ctrl, bp_dec4to16, bp_dio),
* timed as bp_ctrl times them at tt: W1 from 0.8 to 10.2 ns, WWL from 1 ns to 10 + t_W2 (t_W2 = 3 ns),
* W2 from 10.8 ns until 0.8 ns after WWL falls; cycle 2 the same 20 ns later. Edges 0.2 ns.
* Cycle 1 writes 0xFFFF (every WDB low); cycle 2 writes D0 = 0 (WDB0 = W2), D1..D15 = 1.
* Provides: wwl, w1, w2, wdb0..wdb15.
* WWL through 300 Ohm, about the decoder's word-line driver at 1.5 V
rwwl swwl wwl 300
vwwl swwl 0 pwl(0 0 1n 0 1.2n {vdd} 13n {vdd} 13.2n 0 21n 0 21.2n {vdd} 33n {vdd} 33.2n 0)
vw1 w1 0 pwl(0 0 0.8n 0 1n {vdd} 10.2n {vdd} 10.4n 0 20.8n 0 21n {vdd} 30.2n {vdd} 30.4n 0)
vw2 w2 0 pwl(0 0 10.8n 0 11n {vdd} 14n {vdd} 14.2n 0 30.8n 0 31n {vdd} 34n {vdd} 34.2n 0)
vwdb0 wdb0 0 pwl(0 0 30.8n 0 31n {vdd} 34n {vdd} 34.2n 0)
vwdb1 wdb1 0 0
vwdb2 wdb2 0 0
vwdb3 wdb3 0 0
vwdb4 wdb4 0 0
vwdb5 wdb5 0 0
vwdb6 wdb6 0 0
vwdb7 wdb7 0 0
vwdb8 wdb8 0 0
vwdb9 wdb9 0 0
vwdb10 wdb10 0 0
vwdb11 wdb11 0 0
vwdb12 wdb12 0 0
vwdb13 wdb13 0 0
vwdb14 wdb14 0 0
vwdb15 wdb15 0 0
