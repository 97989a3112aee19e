# Test bus: the lvt gate closes the dead band and leaks

At ss, 1.62 V, -40 C each gate of the bus (nfet_01v8_lvt 12/0.15 beside pfet_01v8 24/0.18) reached 42 kohm near 1 V, a 4.0 % error into the tester's 1 Mohm. The body effect lifts the PMOS threshold to about the 1 V signal there, while the NMOS has only 0.62 V of gate drive.

A pfet_01v8_lvt closes the dead band, but in normal mode the detector is off and DET and DUM sit at the rail, so the PMOS of each gate has VSG = 0 and conducts into TEST. The regular PMOS has the same trade-off at a higher resistance. Every row below is the single-gate bus at the greatest resistance over 0.4 to 1.5 V, and the TEST level in normal mode into 1 Mohm.

| Gate | ss, -40 C | ff, 125 C, normal mode |
| --- | --- | --- |
| pfet_01v8 24/0.18, nfet_01v8_lvt 12/0.15 (before) | 42 kohm | 68 mV |
| pfet_01v8_lvt 24/0.35, nfet lvt 12/0.15 | 1.1 kohm | 1.90 V |
| pfet_01v8_lvt 48/1, nfet lvt 12/0.15 | 3.3 kohm | 694 mV |
| pfet_01v8_lvt 96/2, nfet lvt 12/0.15 | 2.9 kohm | 481 mV |
| pfet_01v8 96/0.18, nfet lvt 48/0.15 | 10.2 kohm | 182 mV |

The leakage follows W/L, as the resistance does, so no single gate gives both. Each channel is now a T switch: two gates in series (pfet_01v8_lvt 96/1 and nfet_01v8_lvt 24/0.15 each) with a small nfet_01v8 from the middle node to VSS, driven by the select complement. While a channel is off, its first gate leaks into the middle node, which is held at VSS, and the second gate sees no voltage across it.

| Corner | Greatest bus resistance | Error into 1 Mohm | TEST in normal mode |
| --- | --- | --- | --- |
| tt, 27 C | 522 ohm | 0.05 % | 0.005 mV |
| ss, 1.62 V, -40 C | 3.3 kohm | 0.33 % | 0.005 mV |
| ss, 1.62 V, 125 C | 830 ohm | 0.08 % | 0.04 mV |
| ff, 1.98 V, -40 C | 293 ohm | 0.03 % | 0.006 mV |
| ff, 1.98 V, 125 C | 353 ohm | 0.04 % | 0.17 mV |

The startup bench prints the bus resistance with VREP selected (bus_resistance_ohm). It is 202 ohm at tt, 3271 ohm at ss_cold, 655 ohm at ss_hot, 90 ohm at ff_cold, 126 ohm at ff_hot and 782 ohm at ss_hot_rlow.

Figures are from the schematic. The gate tables come from benches/unit/tbus_unit.sp, run by hand with the library corner, temperature and supply changed for each row. The bench figures come from `signoff sim signoff/jarnic.toml startup --corner CORNER` on the LNA core of the last release.
