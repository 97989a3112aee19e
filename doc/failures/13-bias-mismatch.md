# Supply current spread of 15 % in mismatch

In 20 mismatch samples at tt the supply current ran from 6.5 to 10.2 mA (sigma 1.2 mA, 14.4 % of the 8.4 mA mean), with X between 0.90 and 1.25 V and RFOUT between 0.28 and 0.48 V. We put a 1-sigma gate offset on every MOS of the core in turn, one .op each, and ranked the change of supply current. The kit scales the nfet_01v8 offset by its geometry terms, which add 59 % at 4/0.15, so one M1 finger has 6.9 mV of sigma.

| Device | Role | Supply current per sigma |
| --- | --- | --- |
| MN1, MN3 | beta multiplier pair, one 4/0.15 finger each | 0.73 mA, 0.65 mA |
| MN7 | VB2 replica, one M2 finger | 0.55 mA |
| MP2 | core leg B diode, 8 units of 1/2 | 0.19 mA |
| MN23 | VB1 replica, one M1 finger | 0.15 mA |

The pair's offset adds straight to the 75 mV across R, and each replica's offset moves every M1 or M2 finger by gm/I times the offset.

The bias now has:

- MN1 and MN3 as 28/1 with 4 fingers each, so they can be interleaved common-centroid. R stays at 7.5 Rf units.
- The VB1 replica as 4 M1 fingers and the VB2 replica as 16 M2 fingers, both still 4/0.15 fingers at the density of M1 and M2 (the VB2 replica is lvt like M2). They draw 0.7 mA more in all.
- The PMOS mirror unit at 2/4 instead of 1/2 (same density, 4 times the area), and every multiple device as one instance with nf instead of m.
- The bleed replica as 3 bleed fingers over 6 ladder segments, and the sink line fed from 2 units into 10.

Our first try with the long pair kept the lvt cascode MN4 on core_gate. The long MN3 has about 0.1 V less threshold than a 4/0.15 finger, so MN4 left it 0.077 V of VDS against 0.10 V of Vdsat, and MN3 sat in triode (gm/gds of 2.5). A wider and longer MN4 (20/1) still left 0.09 V. Both cascodes (MN2 and MN4) are now gone. MN1 is a plain diode and MN3 drains into pbias, so both legs sit near VGS and the pair sees nearly equal VDS.

| Figure at tt | Before | After |
| --- | --- | --- |
| Supply current, nominal | 8.17 mA | 8.87 mA |
| Supply current in 20 samples | 6.46 to 10.25 mA | 8.60 to 9.19 mA |
| sigma/mean | 14.4 % | 1.9 % |
| X in 20 samples | 0.90 to 1.25 V | 1.06 to 1.13 V |
| RFOUT in 20 samples | 0.28 to 0.48 V | 0.33 to 0.38 V |

Every output of jarnic_bias stays within 1 % of its earlier value at tt (VREF 0.9 % low) in benches/unit/bias_unit.sp. The startup bench passes at all five corners and ss_hot_rlow with iref_ratio of 0.99995 or more. On the redesigned LNA core (lvt M2 and M3, M3 AC-coupled with its own RFOUT servo) the same run gives 8.99 mA nominal and 8.35 to 9.16 mA in 20 samples, a sigma/mean of 2.0 %.

The long pair does not track the short M1 exactly over the corners. The ac bench moved from 16.88 to 16.36 dB of least gain at ss_cold, and the supply current at ff_hot rose from 11.3 to 13.3 mA, while S11 at ss_hot improved from -8.64 to -8.97 dB.

Figures are from the schematic. The spreads come from `signoff sim signoff/jarnic.toml ac --corner tt --samples 20`, the sensitivities from the tt deck of that run with a gate source added on each MOS, and the corner figures from `signoff sim signoff/jarnic.toml ac --corner CORNER --samples 0` and `signoff sim signoff/jarnic.toml startup --corner CORNER`. All of them were run on the LNA core of the last release, except the row on the redesigned core.
