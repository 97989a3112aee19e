# The M1 stack and the follower: four trims, then a new topology

Release 0.1 left S11 at -8.6 dB at ss_hot and -3.3 dB at ss_hot_rlow, because X sat at RFOUT plus VGS3 and left the PMOS load 0.32 V and 0.10 V (doc/failures/07-ss-hot-headroom.md holds the four trims of that topology). We changed the topology instead.

M3's gate is now AC-coupled from X through C3 (3.6 pF) and biased through R3 (res_high_po_0p35 of L = 16, 16.9 kohm at tt) from VB3. Two servos hold the DC levels apart from each other. The X servo compares X/2 with VDD/4 and drives the load gate, so X sits at VDD/2 and both the M1 stack and the load get about 0.8 V. The RFOUT servo, a symmetric OTA, compares 3/4 of RFOUT with VREF (I R of the constant-gm bias, which follows M2's overdrive) and drives VB3.

Trials on the way, each at tt, ss_hot and ss_cold on the schematic with the old wire estimates:

| Trial | What happened | Next step |
| --- | --- | --- |
| nfet_01v8 M3, VB3 from an open replica (M3R over an I R resistor) | S11 -11.1 dB at ss_hot, but RFOUT fell from 0.46 V at tt to 0.28 V at ss_hot, because I3 = I2 - I_bleed does not track the replica current | a servo on VB3 |
| RFOUT servo, a simple PMOS pair | VB3 stuck at 1.29 V at tt and 1.43 V at ss_hot, the pair's source voltage | symmetric OTA, whose output reaches VDD - 0.15 V |
| symmetric OTA, 1 Mohm between the tails | loop gain near 10, RFOUT 31 mV off VREF | RDG2 of L = 64 (64.6 kohm at tt), loop gain near 100 |
| nfet_01v8 M3 with the OTA | VB3 needs RFOUT + 1.0 V at ss_hot | M2, M2C and M3 as nfet_01v8_lvt, one type in one row, with the VB2 replica and VC2 diode lvt too |

The scratch runs used a copy of the corner headers that `signoff sim` writes, with the trial netlist of jarnic_lna in place of the committed one. The design as committed reads S11 of -13.6, -10.4 and -11.1 dB at tt, ss_hot and ss_cold with the wiring budget of benches/env.sp (`signoff sim signoff/jarnic.toml ac --corner C`, schematic).
