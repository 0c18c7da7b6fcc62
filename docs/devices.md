# One-device figures

Bench `benches/devices.sp`, run by `signoff sim signoff/bidport.toml devices --corner C --samples 0`
at each corner's own supply and temperature (tt 1.8 V 27 C, fs_cold 1.5 V 0 C, sf_hot 1.95 V
85 C, ff_hot 1.95 V 85 C, ss_cold 1.5 V 0 C), nominal devices, 1 um wide.
Threshold: gate voltage at a drain current of 100 nA x W/L, |VDS| = 0.1 V, L = 0.15 um
(pfet also L = 1 um). Off current: VGS = 0, |VDS| = the corner's supply, per um of width.
`signoff run` prints the same figures at every corner (rows device_*).

| corner | vth nfet_01v8 (mV) | vth nfet_01v8_lvt (mV) | vth pfet_01v8 (mV) | vth pfet_01v8 L=1 (mV) | ioff nfet_01v8 (nA/um) | ioff nfet_01v8_lvt (nA/um) | ioff pfet_01v8 (nA/um) | ioff pfet_01v8 L=1 (nA/um) |
|---|---|---|---|---|---|---|---|---|
| tt | 680 | 597 | 730 | 937 | 0.0020 | 0.0051 | 0.32 | 0.0019 |
| fs_cold | 764 | 693 | 693 | 937 | 0.0015 | 0.0015 | 0.19 | 0.0015 |
| sf_hot | 576 | 479 | 690 | 880 | 0.032 | 0.37 | 1.89 | 0.0027 |
| ff_hot | 613 | 490 | 521 | 814 | 0.046 | 0.48 | 49.3 | 0.0027 |
| ss_cold | 736 | 674 | 851 | 1003 | 0.0015 | 0.0015 | 0.0028 | 0.0015 |

What the cell takes from them (design-review findings 1, 4 and 10):

- The kit's fs is slow NMOS with fast PMOS (nfet 764 mV against pfet 693 mV at fs_cold) and
  sf is fast NMOS with slow PMOS: the write of '1' over '0' through the NMOS access is
  hardest at fs_cold, the hold of a low-trip INV2 at sf_hot.
- A minimum-length pfet_01v8 leaks 49 nA/um at ff_hot, four times the 12 nA that a whole
  cell may take: the cell's PMOS are long (MP1 1 um, MP2 0.5 um), which cuts that by four
  orders of magnitude; the periphery's PMOS that are off in standby are hvt or 0.25 um long.
- nfet_01v8_lvt leaks ten times nfet_01v8 at ff_hot: INV2's lvt MN2 (4 um) costs about 2 nA
  a cell when off, inside the cell's 12 nA.
- Off currents of 0.0015 nA/um are the junction and gate floor of the model, not channel
  leakage.
