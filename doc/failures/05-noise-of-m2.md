# NF of 4.5 dB at typical

The first cut gave 4.5 dB at 900 MHz. Two causes were found from the per-device noise: gamma of nfet_01v8 at the M2 bias is 1.69 (benches/gamma.sp), not the 1 of the plan, and the 3.6 pF coupling capacitor in front of the M2 gate lost about 20 % of the signal to the gate capacitance, which raised M2's input-referred noise by about 1.5 times.

M2 is now 210 fingers of 4 um (86 mS at 5.5 mA) behind a 10.8 pF capacitor, and gm2/gm3 is set near 1 + Rf/Rs. The noise bench gives 3.4 dB at tt.

Figures are from the schematic, run with `signoff sim signoff/jarnic.toml noise` and `signoff sim signoff/jarnic.toml gamma --corner tt`.
