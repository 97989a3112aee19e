# The RFOUT servo at the slow hot corners: three attempts

The RFOUT servo is a symmetric OTA. It compares SLQ (3/4 of RFOUT, from RLQ over RLQ2) with VREF and drives VB3 through MPO and MNO, and VB3 sets M3's gate G3 through R3. At ss_hot and ss_hot_rlow the OTA output sits so close to VDD that MPO leaves saturation, and the servo stops regulating. On the schematic at ss_hot_rlow, VB3 sits 82 mV under VDD, the DC loop gain is -11.5 dB and RFOUT is 0.542 V against the 0.655 V of 4/3 VREF. M2C is then 0.109 V over saturation instead of about 0.2 V. Every row of the specification still holds at both corners, so this record is about the servo, not a missed row.

At that operating point MPO carries 2.2 uA with 82 mV across it, against a BSIM Vdsat of 0.174 V, and its output conductance is 18.6 uS instead of 0.04 uS. M3 carries 2.96 mA at a VGS3 of 0.984 V, with Vth at 0.571 V because its body is on VSS. The bleed carries 7.02 mA of the 9.96 mA in M2 (0.70 of I2, not the 0.81 of the mirror ratio), because MB sits 0.138 V over its Vdsat and its output conductance is 1.7 mS.

We tried three changes, each on the schematic at ss_hot, ss_hot_rlow and ss_cold, against the same runs of the unchanged schematic. None of them holds RFOUT at ss_hot_rlow, and the stack analysis below shows why no change of this kind can.

## Measurement

The loop gain is taken with benches/servo_rfout.py, which breaks the loop at VB3 with Middlebrook's voltage and current injections (the X servo stays closed). On the unchanged schematic it reads 8.2 dB at ss_hot and -11.5 dB at ss_hot_rlow, which are the values the same injections gave on the schematic when the finding was made. "RFOUT error" below is RFOUT minus 4/3 VREF. The servo's own set point is VREF over the divider ratio read at the operating point (0.7386), which is about 10 mV higher still.

Every figure is from the schematic. Each was run in a copy of the tree with only the named change, after `python3 cells/gen_jarnic_lna.py` (or gen_jarnic_bias.py) and `make netlists`:

```
signoff sim signoff/jarnic.toml BENCH --corner C --schematic --samples 0 -j 1
```

with servo_rfout, diag, ac and noise at ss_hot, ss_hot_rlow and ss_cold, and twotone at ss_cold and ss_hot.

## Attempts

| Attempt | Change |
| --- | --- |
| 0 | unchanged |
| 1 | M3's body on RFOUT (schematic only) |
| 2 | MPO and MPE at W = 32, nf = 4, L = 2 (were W = 8, L = 2) |
| 2s | MPO and MPE at W = 8, L = 0.5 (servo and diag only) |
| 1+2 | both |
| 3 | MN13 at 21 units a bleed finger (was 19), nominally 0.89 of I2 |

### ss_hot_rlow (ss, 1.62 V, 125 C, low resistors)

| Figure | 0 | 1 | 2 | 2s | 1+2 | 3 |
| --- | --- | --- | --- | --- | --- | --- |
| RFOUT | 0.542 V | 0.574 V | 0.562 V | 0.556 V | 0.595 V | 0.557 V |
| RFOUT error | -112.5 mV | -81.1 mV | -92.3 mV | -98.7 mV | -59.4 mV | -97.5 mV |
| VB3 under VDD | 82 mV | 94 mV | 56 mV | 64 mV | 68 mV | 87 mV |
| DC loop gain | -11.5 dB | -8.1 dB | -12.8 dB | -11.1 dB | -8.1 dB | -10.3 dB |
| Phase margin | no crossing | no crossing | no crossing | no crossing | no crossing | no crossing |
| Least band gain | 18.09 dB | 18.54 dB | 18.10 dB | | 18.50 dB | 18.02 dB |
| S11, greatest | -12.67 dB | -12.64 dB | -12.70 dB | | -12.66 dB | -12.71 dB |
| NF at 900 MHz | 3.72 dB | 3.73 dB | 3.72 dB | | 3.73 dB | 3.73 dB |
| M2C over Vdsat | 0.109 V | 0.139 V | 0.129 V | | 0.160 V | 0.124 V |
| MB over Vdsat | 0.138 V | 0.107 V | 0.118 V | 0.124 V | 0.085 V | 0.096 V |
| Least saturation margin | 0.109 V | 0.107 V | 0.110 V | 0.110 V | 0.085 V | 0.096 V |
| gm2/gm3 (target 7.75) | 9.12 | 9.14 | 9.13 | | 9.15 | 9.28 |

### ss_hot (ss, 1.62 V, 125 C)

| Figure | 0 | 1 | 2 | 2s | 1+2 | 3 |
| --- | --- | --- | --- | --- | --- | --- |
| RFOUT | 0.563 V | 0.571 V | 0.573 V | 0.556 V | 0.577 V | 0.570 V |
| RFOUT error | -20.2 mV | -12.0 mV | -10.7 mV | -27.5 mV | -6.9 mV | -13.0 mV |
| VB3 under VDD | 167 mV | 209 mV | 156 mV | 176 mV | 204 mV | 201 mV |
| DC loop gain | 8.2 dB | 17.8 dB | 16.7 dB | 15.9 dB | 24.5 dB | 15.6 dB |
| Phase margin | 110.7 deg | 94.6 deg | 95.5 deg | 96.9 deg | 90.2 deg | 97.0 deg |
| Least band gain | 18.49 dB | 19.00 dB | 18.49 dB | | 19.00 dB | 18.53 dB |
| S11, greatest | -12.10 dB | -12.20 dB | -12.10 dB | | -12.20 dB | -12.18 dB |
| NF at 900 MHz | 4.10 dB | 4.10 dB | 4.10 dB | | 4.10 dB | 4.02 dB |
| IIP3 | -7.41 dBm | -7.83 dBm | -7.24 dBm | | -7.74 dBm | -8.01 dBm |
| M2C over Vdsat | 0.174 V | 0.182 V | 0.183 V | | 0.187 V | 0.181 V |
| MB over Vdsat | 0.218 V | 0.210 V | 0.208 V | | 0.205 V | 0.160 V |
| gm2/gm3 (target 9.91) | 7.77 | 7.84 | 7.77 | | 7.84 | 8.67 |

### ss_cold (ss, 1.62 V, -40 C), the cost

| Figure | 0 | 1 | 2 | 2s | 1+2 | 3 |
| --- | --- | --- | --- | --- | --- | --- |
| RFOUT error | -9.1 mV | -8.4 mV | -7.8 mV | -21.2 mV | -7.1 mV | -8.5 mV |
| DC loop gain | 32.9 dB | 33.9 dB | 32.9 dB | 25.3 dB | 33.8 dB | 33.0 dB |
| Phase margin | 88.7 deg | 88.3 deg | 88.3 deg | 90.8 deg | 87.9 deg | 88.7 deg |
| Least band gain | 18.60 dB | 19.26 dB | 18.60 dB | | 19.27 dB | 19.00 dB |
| S11, greatest | -12.42 dB | -12.45 dB | -12.42 dB | | -12.45 dB | -12.52 dB |
| NF at 900 MHz | 2.67 dB | 2.67 dB | 2.67 dB | | 2.67 dB | 2.55 dB |
| IIP3 (row: -10 dBm or more) | -9.85 dBm | **-10.16 dBm** | -9.83 dBm | | **-10.12 dBm** | **-13.07 dBm** |
| Least saturation margin | 0.071 V | 0.071 V | 0.071 V | | 0.071 V | 0.071 V |
| gm2/gm3 (target 9.91) | 7.53 | 7.59 | 7.53 | | 7.59 | 9.05 |
| Vov3 | 0.131 V | 0.138 V | 0.131 V | | 0.138 V | 0.102 V |

The figures in bold miss the iip3_transistors row on the schematic.

### 1. M3's body on RFOUT

Tying the body to the source takes the body effect out of VGS3. At ss_hot_rlow RFOUT rises by only 31 mV, not by the 72 mV of threshold that the body tie saves, because M3 takes the current that MB gives up as RFOUT rises (MB's output conductance is 1.7 mS), so VGS3 grows again. The loop gain stays at -8.1 dB. Without the body transconductance the follower's gain rises, which adds 0.45 to 0.66 dB of band gain, and the input intercept at ss_cold falls to -10.16 dBm, under the row's -10 dBm.

In the layout M3 is not a row of its own. `cascoderow lna.M2 lna.M2C lna.M3` in layout/jarnic_core.tcl inserts M3's fingers in pairs between the M2 and M2C fingers of one generator call, with one guard ring and one body net (VSS). A body on RFOUT needs M3 moved out of that row into its own isolated p-well, inside a deep n-well tub tied to VDD. Magic's sky130A rules set the tub's size: a deep n-well at least 3 um wide (dnwell.2), an n-well ring that overlaps it by 0.4 um outside and 1.03 um inside, 4.5 um from any other n-well (nwell.7) and 6.3 um from another deep n-well (dnwell.3). The MB rows (PMOS in n-well) sit beside the M2 row in the same channel, so the tub must keep 4.5 um from them as well. The change would also lose the interleave that keeps gm2/gm3 tracking and shared gradients between M2 and M3, lengthen RFOUT from the M2C drain columns to the tub, and add the p-well to deep n-well junction to RFOUT's capacitance. We did not draw it because the attempt fails on the schematic.

### 2. An output stage that reaches closer to VDD

A wider MPO and MPE (W = 32, four times W/L, the mirror kept at 1:1) lower MPO's Vdsat, so VB3 rises by 26 mV at ss_hot_rlow and the loop gain at ss_hot rises from 8.2 to 16.7 dB. At ss_hot_rlow it does not help: VB3 gets within 56 mV of VDD, but the loop gain is -12.8 dB, because the VB3 that the set point needs lies above VDD (see below). A shorter MPO and MPE (L = 0.5, the same W/L) does worse. The lower output resistance costs 7.6 dB of loop gain at ss_cold, and the offset there grows to -21.2 mV. An output mirror ratio above 1:1 was not tried. At a ratio of k with MNO scaled alike, MPO runs at the same current density and has the same Vdsat. With MNO left at 1:1, every corner where VB3 is in range would carry a systematic offset.

With attempt 1 (1+2), ss_hot gets the best figures of the set (24.5 dB of loop gain, -6.9 mV of error), but ss_hot_rlow still has -8.1 dB of loop gain and 59 mV of error. MB falls to 0.085 V over Vdsat there, and the intercept at ss_cold misses its row at -10.12 dBm.

### 3. A larger bleed share

MN13 at 21 units a bleed finger asks for 0.89 of I2 through the bleed. At ss_cold and ss_hot that works as intended. gm3 falls from 12.37 to 10.29 mS at ss_cold, gm2/gm3 moves toward 1 + Rf/Rs, and the noise figure falls by 0.12 dB at ss_cold and 0.08 dB at ss_hot. The cost is the intercept: Vov3 at ss_cold drops from 0.131 to 0.102 V, and IIP3 falls to -13.07 dBm, 3 dB under the row.

At ss_hot_rlow the extra units barely arrive. MN13's drain is VBP, which sits at 0.173 V in the unchanged design against MN13's Vdsat of 0.160 V, and falls to 0.140 V with 21 units. MN13 is pushed into triode, so 10.5 % more units give 4.4 % more replica current (49.5 to 51.7 uA), MB carries 7.30 mA instead of 7.02 mA, and M3 still carries 2.69 mA. RFOUT rises 15 mV and the loop gain stays at -10.3 dB. Meanwhile gm2/gm3 rises further above its 7.75 target at that corner (9.28), since the low resistors there want a lower ratio, not a higher one.

## The stack at 1.62 V and 125 C

To find the VB3 that the set point needs, we drove the OTA's output node with an ideal source and swept VB3 from 1.40 to 1.90 V in 5 mV steps (.dc, the servo_rfout bench's netlist with the source added at VB3_loopbreak_driver, schematic):

| Corner, M3 body | VB3 for RFOUT = 4/3 VREF | For VREF over the divider | VGS3 | Vth3 | ID3 | MB over Vdsat there |
| --- | --- | --- | --- | --- | --- | --- |
| ss_hot, VSS | 1.477 V (143 mV under VDD) | 1.488 V | 0.887 V | 0.576 V | 1.71 mA | 0.198 V |
| ss_hot, RFOUT | 1.424 V (196 mV under VDD) | 1.434 V | 0.834 V | 0.501 V | 1.71 mA | 0.198 V |
| ss_hot_rlow, VSS | 1.680 V (60 mV over VDD) | 1.693 V | 1.013 V | 0.587 V | 3.13 mA | 0.026 V |
| ss_hot_rlow, RFOUT | 1.623 V (3 mV over VDD) | 1.635 V | 0.956 V | 0.506 V | 3.13 mA | 0.026 V |

RFOUT follows VB3 with a slope of only 0.78 to 0.89, because MB's output conductance hands current to M3 as RFOUT rises.

At ss_hot_rlow the set point (0.655 V) plus VGS3 at 3.13 mA puts VB3 above VDD, by 60 mV with the body on VSS and by 3 mV with it on RFOUT. The OTA, on the other hand, keeps its gain only while MPO has about its Vdsat (0.17 V) left. So no output stage fed from VDD can hold RFOUT there, and at ss_hot the required VB3 (143 mV under VDD) already lies inside MPO's Vdsat. For the servo to regulate at ss_hot_rlow with the present OTA, VB3 would need to sit near 1.45 V. With RFOUT at 0.655 V, VGS3 would then have to be about 0.80 V, roughly 0.2 V under today's value at 3.1 mA.

Even an ideal VB3 would not close the item. With RFOUT at its set point, the bleed's share of the 1.62 V is VSD of MB plus 0.41 V across RDEG1 and RDEG2, and MB would keep only 26 mV over Vdsat (16 mV at the divider's own set point), less than the ±60 mV of RFOUT swing at -30 dBm. The bleed's sink MN13 is itself 13 mV from triode. At this corner the RFOUT set point and the bleed compete for the same headroom. Holding RFOUT at 4/3 VREF would trade M2C's 0.109 V for a bleed at the edge of saturation.

## Outcome

No attempt holds RFOUT at ss_hot_rlow, and the three that move it furthest (1, 1+2 and 3) make the intercept at ss_cold miss its row. Attempt 2 alone misses no row at the three corners run and improves the servo at ss_hot (16.7 dB of loop gain against 8.2 dB, 10.7 mV of error against 20.2 mV), but it leaves ss_hot_rlow as it was, so it was not adopted for this item either. Within this release's stack the item is out of reach. Opening it needs room in the bleed as well as in VGS3, for example a smaller degeneration drop in the bleed together with an M3 of lower threshold, or a set point that moves down at the slow hot corner. None of these were tried here.

The next core revision takes the second way, with the bleed's share of I2 made to rise with temperature and a larger OTA. It regulates at every corner on the schematic with M3's body on VSS (doc/failures/52-rfout-servo-in-range.md).
