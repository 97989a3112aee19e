# The RFOUT servo in range at every corner

The RFOUT servo now regulates at all six corners with M3's body on VSS. Three changes do it. The servo still moves only VB3, and the bleed's share of I2, which sets M3's current, comes from the bias alone and does not follow the servo:

1. **Set point.** The servo still holds SLQ (0.74 of RFOUT) at VREF, but VREF is now I R plus a share of VDD. MP7 drops to one unit into R14 (0p69, 90 um), and RREF (0p69, 500 um) runs from VDD to VREF through MPREF, which is off in power-down. Between ss_cold and ss_hot_rlow the set point now rises by 87 mV, where 4/3 VREF rose by 290 mV, which puts it near M2C's need where the stack is short and leaves M2C more room where it is not.
2. **OTA.** The pair is 32/4 (eight fingers), the NMOS mirrors 2/16, the PMOS mirror 128/4 (sixteen fingers) and RDG2 8 um (9.5 kohm). The output mirror runs near weak inversion, so the loop keeps 21.2 dB or more in every sample at ss_hot_rlow, where VB3 sits 0.15 to 0.23 V under VDD, and the larger devices bring RFOUT's spread at tt down from 14.5 mV (sigma) to 1.0 mV.
3. **Bleed.** MB's degeneration is eleven units of res_high_po_5p73, 6.1 um long, in parallel. The replica MP10 is eight of MB's 440 fingers over five of the same units in series, so the ratio is 55 in fingers and in resistance, the units form one matched group, and the replica carries 99 uA at tt. The sink MN13 has 188 units, and R15 (0p35, 56 um, about 63 kohm) from VDD to VBP takes a current near VSG over R out of the replica. That current moves less over temperature than the sink's, so the bleed's share of I2 rises from 0.75 at ss_cold to 0.81 at ss_hot. M3 keeps its overdrive where the intercept needs it, and VGS3 comes down where VB3 had no room. MP16, a standard-threshold PMOS from VDD into VBP with its gate on the sink line, is off at 1.62 V and injects a few microamps at 1.98 V, so the share also falls at the fast corners, where the intercept follows M3's current closely (ff_cold).

The drop across MB's degeneration is 0.21 V at tt (0.34 V before), which gives MN13 and MB room at ss_hot_rlow. NC also gets a power-down clamp (MNCPD), because MNC's longer gate would otherwise keep MNC2 conducting from NE after PD rises.

## Results

All figures below are from the schematic (`--schematic`, estimated wire loads) at commit 5d48894 unless a row says otherwise, run one bench and one corner at a time:

```
signoff sim signoff/jarnic.toml BENCH --corner CORNER --schematic --samples N -j 1
```

"Before" is the same run on the schematic of b83b47f.

### Servo (servo_rfout, 20 mismatch samples)

| Corner | DC loop gain | Phase margin | Error against set point | VDD - VB3 | RFOUT - D2 | Before: gain, error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 48.5 dB (48.1 to 48.9) | 71.9 deg (71.5 to 72.5) | -1.5 mV (3.2 at worst) | 0.505 V (0.466 least) | 0.305 V (0.293 least) | 30.9 dB, -14.6 mV |
| ss_cold | 47.4 dB (46.6 to 48.1) | 72.5 deg (72.1 to 73.3) | -2.2 mV (3.6 at worst) | 0.328 V (0.293 least) | 0.289 V (0.277 least) | 33.0 dB, -14.7 mV |
| ss_hot | 40.8 dB (38.2 to 42.8) | 73.4 deg (73.0 to 73.9) | -2.6 mV (4.2 at worst) | 0.284 V (0.246 least) | 0.263 V (0.251 least) | 10.2 dB, -26.8 mV |
| ff_cold | 50.4 dB (50.2 to 50.7) | 71.1 deg (70.6 to 71.7) | -1.0 mV (2.9 at worst) | 0.719 V (0.680 least) | 0.347 V (0.336 least) | 30.8 dB, -9.8 mV |
| ff_hot | 47.3 dB (46.9 to 47.8) | 71.7 deg (71.4 to 72.0) | -1.8 mV (3.6 at worst) | 0.625 V (0.586 least) | 0.308 V (0.297 least) | 28.5 dB, -17.6 mV |
| ss_hot_rlow | 29.7 dB (21.2 to 35.0) | 74.7 deg (73.7 to 78.5) | -4.7 mV (6.4 at worst) | 0.190 V (0.146 least) | 0.255 V (0.245 least) | -10.9 dB (no crossing), -114.9 mV |

Each cell gives the nominal figure and the range or worst of 20 samples. In 20 samples at tt the error spread from -37.5 to 15.6 mV before. The set point is VREF over the sense ratio read at the operating point, as before, and the bench now also prints the error as an absolute value for the row.

### Other rows

| Corner | NF, nominal | NF, 20 samples | Before, nominal | Cancellation residual, 20 samples | Before, nominal |
| --- | --- | --- | --- | --- | --- |
| tt | 2.963 dB | 2.889 to 3.032 dB | 2.967 dB | 0.295 to 0.335 | 0.328 |
| ss_cold | 2.700 dB | 2.619 to 2.800 dB | 2.676 dB | 0.371 to 0.418 | 0.385 |
| ss_hot | 4.053 dB | 3.987 to 4.126 dB | 4.111 dB (3.984 to 4.169 dB in samples) | 0.321 to 0.362 | 0.376 |
| ff_cold | 2.245 dB | 2.164 to 2.360 dB | 2.259 dB | 0.270 to 0.289 | 0.267 |
| ff_hot | 3.592 dB | 3.508 to 3.670 dB | 3.552 dB | 0.264 to 0.281 | 0.275 |
| ss_hot_rlow | 3.784 dB | 3.695 to 3.871 dB | 3.719 dB | 0.261 to 0.267 | 0.268 |

At ss_hot the noise figure falls by 0.06 dB nominal and 0.04 dB in the worst sample, because gm2/gm3 there moves from 7.71 to 8.59 (an .op of the ac deck), toward 1 + Rf/Rs. The extracted core read 0.22 dB above the schematic at ss_hot before (4.33 against 4.11 dB), so about 4.27 dB nominal and 4.35 dB in the worst sample can be expected there. That estimate was not run.

| Corner | IIP3, twotone | Before | Least band gain | Before | S11, greatest | Before |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -8.18 dBm | -7.10 dBm | 19.30 dB | 19.12 dB | -13.23 dB | -13.21 dB |
| ss_cold | -8.35 dBm | -9.87 dBm | 18.67 dB | 18.58 dB | -12.42 dB | -12.42 dB |
| ss_hot | -9.03 dBm | -7.31 dBm | 18.70 dB | 18.45 dB | -12.16 dB | -12.10 dB |
| ff_cold | -8.69 dBm | -10.04 dBm | 19.03 dB | 19.03 dB | -12.99 dB | -12.92 dB |
| ff_hot | -3.96 dBm | not run | 18.68 dB | 18.59 dB | -12.61 dB | -12.69 dB |
| ss_hot_rlow | -9.21 dBm | -8.98 dBm | 18.38 dB | 18.05 dB | -12.61 dB | -12.68 dB |

The intercept at ff_cold follows M3's current there closely. Without MP16 (commit 64574f0) M3 carried 1.10 mA at ff_cold and the intercept read -10.16 dBm, and with 180 sink units instead of 188 it carried 1.36 mA and read -7.69 dBm, but then the loop gain at ss_hot_rlow fell to 25.5 dB nominal with VB3 0.167 V under VDD, too little for 20 dB in every sample. MP16 gives the fast corners their current back without touching ss_hot_rlow. At the fast cold crossing with high resistors (crossings/jarnic_crossings.toml, ff_cold_rhigh) the schematic reads -11.11 dBm against -13.72 dBm before; the extracted core read -10.48 dBm before and was not run.

The supply current at tt is 10.29 mA (10.18 mA before): the replica runs at 99 uA instead of 36 uA, with 119 uA in MN13 and 20 uA through R15, and MB carries 55 times the replica (5.45 mA). pd_entry reads 0.040 at tt and 0.218 at ss_cold (0.038 and 0.220 before). startup holds at tt and ss_hot_rlow (iref ratio 0.99996 and 0.99999, wake-up 8.7 and 6.3 us).

## Attempts

Every attempt was run on a copy of the schematic netlist of b83b47f with only the named change, by calling benches/servo_rfout.py, and the noise, ac and twotone decks of a signoff run, on that netlist directly.

| Attempt | Change | Result |
| --- | --- | --- |
| 1 | RLQ2's lower end on D2, so the set point follows D2 | RFOUT 0.307 V at ss_cold and IIP3 -11.29 dBm there. VB3 still 122 mV under VDD at ss_hot_rlow. |
| 2 | OTA of change 2 alone | 43.2 dB and -2.7 mV at tt, 21.0 dB at ss_hot with VB3 0.153 V under VDD, -11.2 dB at ss_hot_rlow (set point unchanged) |
| 3 | Replica in 5p73 (10 units against 11, 4 fingers, 76 sink units), no R15 | The bleed's share is flat (0.80 at ss_cold, 0.76 at ss_hot_rlow). M3 drops to 0.91 mA at ss_cold and IIP3 to -10.88 dBm. |
| 4 | 2 and 3 with the VDD share in VREF | Regulates at every corner at nominal (21.6 dB, -7.9 mV at ss_hot_rlow), but 15.9 dB and -13.8 mV in the worst of 20 samples there, and -10.18 dBm at ss_cold |
| 5 | 4 with a level shift at G3 (2.7 uA pulled into G3 by a weak-inversion PMOS, sunk at VB3, R3 at 50 kohm) | 23.5 dB, -9.5 mV at ss_hot_rlow. The pull-up sits 0.16 V under VDD with 0.92 uS of output conductance, which loads VB3 through R3 as MPO did. Dropped. |
| 6 | 4 with R15, sink units and R15's length swept | 89 units and 143 um: 21.0 dB and -10.5 mV at worst at ss_hot_rlow. 100 units and 100 um: M3 at 0.86 mA at ff_cold and gm2/gm3 of 12.4 at ff_hot. 94 units and 112 um was taken, and became 188 units and 56 um with the 8-finger replica of attempt 8. |
| 7 | Pair and mirror sizes, error in 20 samples at tt | pair 16/2: -6.4 to 2.0 mV. Pair 32/2: -5.1 to 1.2 mV. NMOS 4/16: -6.5 to 1.9 mV. PMOS 128/4: -5.4 to 1.6 mV. Pair 32/4 with PMOS 128/4: -3.9 to 0.2 mV (taken). |
| 8 | Replica of 4 fingers (attempt 6) against 8 fingers (taken, commit 64574f0), 20 samples at ss_cold, diag deck | Vov3 0.076 to 0.158 V against 0.112 to 0.167 V. Before: 0.111 to 0.152 V. |

A set point taken from D2 alone (attempt 1) cannot serve both ends. Between ss_cold and ss_hot_rlow, D2 plus M2C's Vdsat rises by 0.22 V, while VB3's room at ss_hot_rlow allows RFOUT about 0.54 V at most. The intercept at ss_cold, on the other hand, wants M2C well clear of saturation (-9.87 dBm at 0.14 V of margin, -11.29 dBm at 0.095 V). The supply share gives ss_cold and ss_hot_rlow, both at 1.62 V, nearly the same set point, and the VREF share keeps it rising with the overdrive.

## What was not run

The extracted core was not run. The layout does not hold the new devices (RDEG3 to RDEG11, RREF, MPREF, R15, MNCPD) or sizes, so `make extracted` and every CI figure on the extracted core wait for the redraw. The faults were checked on the schematic only: rfout_sense_short at ss_hot and ss_cold (rfout_cascode_room reads 0.164 and 0.200 V against 0.22 V) and vb3_clamp_removed at tt (pd_entry_error 3665), both at commit 5d48894. With the new set point the sense-divider slip costs the intercept little (-9.46 dBm at ss_cold and -9.18 dBm at ss_hot on the transistors, commit 7554c79), so that fault is now caught by rfout_cascode_room instead of iip3. The model bench, chain, sparam, testmode, latch and the package decks were not run. The intercept at the fast cold crossing (`make crossing-iip3`) needs the extracted core and was not run.

## Open points

- gm2/gm3 now follows temperature and supply rather than 1 + Rf/Rs. It comes closer at ss_hot (8.59 against 9.91, was 7.71) and tt (8.82 against 8.88, was 8.38), and moves away at ss_hot_rlow (9.69 against 7.75, was 9.01). At ss_hot_rlow a higher gm3 would need more current in M3, which is exactly what VB3 has no room for. The residual stays under 0.45 in samples at every corner.
- The least intercept moves from ff_cold (-10.04 dBm) to ss_hot_rlow (-9.21 dBm) and ss_hot (-9.03 dBm).
- The phase margin is 71 to 75 degrees at every corner, down from 88 to 89 degrees, because the crossing rises to 0.3 to 0.6 MHz and the OTA's larger mirrors add capacitance at NE.
- In 20 samples at ss_cold M3's overdrive spans 0.112 to 0.167 V (0.111 to 0.152 V before, diag deck, commit 64574f0). No row holds the intercept in samples.
