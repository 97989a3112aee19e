# Layout of jarnic_core

The core is drawn by layout/jarnic_core.tcl from the kit's device generators in Magic, with sizes read from the netlists of jarnic_lna and jarnic_bias, and built by `make layout` into build/layout/jarnic_core.gds. A device added to a schematic stops the script with "not placed" until it has a place in the plan near the end of the script. signoff/jarnic_core.toml judges the core alone: DRC in KLayout and Magic, LVS by netgen, the core bench on the extracted netlist at the five corners, and two planted layout faults that LVS must catch (tests/faults/layout_gates_swapped.patch swaps two gates in the M2 row, and tests/faults/layout_mirror_dummy_on_pbias.patch ties two dummies of the PMOS mirror to pbias).

![jarnic_core](layout_jarnic_core.png)

## Floorplan

The rows come in pairs around a routing channel. The upper row of a pair faces down and the lower row faces up.

| Channel | Upper row | Lower row |
| --- | --- | --- |
| 1 (RF) | CF, the Rf and R_B array, RLP, C3, R3, R10 and R11, CC2, RLQ, RDEG, the bleed ladder RL1 to RL6 | M1 and M1C, MN23 and MN24, ML, half of MN7 and MN8, the M2, M2C and M3 row, the other half of MN7 and MN8, MB, MP10, MB |
| 2 | CCOMP, CLP, CLQ, the servo resistors, R12, R13 and R14 | the servo's transistors and the clamps |
| 3 | MN1 to MN13 and the MOS capacitors C1 and C2 | the enables, the start-up branch, MP11 to MP14 |
| 4 and 5 | the PMOS mirror, rows 0 and 1 | the PMOS mirror, rows 2 and 3 |

The RF devices sit in signal order from RFIN on the left, so no RF net needs a riser. The area is 1.4989e5 um2 (jarnic_core.area_um2 in `signoff run signoff/jarnic_core.toml` at commit c92e479), down from 1.7761e5 um2 at commit b83b47f. The saving comes from the smaller CF and C3, from moving the servo and bias resistors into the servo's capacitor row, which had room for them, and from spreading the mirror's small pieces so that its four rows have nearly the same length. The width (582 um) is set by the mirror's rows and the height is 257 um.

The power-down clamps (MVB3 on VB3, MPDNE on NE and MPDSRV on ISRV) sit in the servo row beside MPD. The supply decoupling (jarnic_decap) and the pin defaults (jarnic_pins) are leaf cells of the top and are not drawn yet.

## Matched groups

The replicas that set I1 and I2 are drawn in the RF row with the devices they copy, from the same generator, in the same orientation and with the same finger (4 um by 0.15 um). Each replica is a cascode row like the one it copies, with two dummies on VSS at each end. MN23 and MN24 sit right of M1 and M1C. MN7 and MN8 are split into two halves of 8 fingers each, one at each end of the M2 row, so their centroid falls on M2's. The bleed's replica MP10 sits between the two halves of MB, and its ladder RL1 to RL6 sits beside RDEG1 and RDEG2 above it.

The PMOS mirror of pbias takes four rows, made by `mirrorplan` from a list of devices and a reference (MP2). Devices with MP2's finger width (2 um by 4 um) and an even finger count are interleaved in one array per row, in units of two fingers around a drain column. Each row of the array reads the same from both ends, so every such device is centred in x. Units go in pairs to rows 0 and 3 or rows 1 and 2, which sit symmetrically about the middle, so the devices are centred in y too wherever their unit count divides by four. A device with an odd number of units leaves one unit in the middle of a row. MP4 (2.016 um fingers), MP8 (2.1 um) and MP5 (three fingers) cannot join the array, so they are split into pieces at both ends of the rows, placed in pairs that are point-symmetric about the middle. Every array and piece has two dummies at each end, on VDD, or on the drain net where a piece of odd fingers ends on its drain column. The drains leave each row on the side away from the channel, and those rows have their gate contacts on the channel side only (doc/failures/68-mirror-drain-lanes.md).

The script writes the centroid of every matched device against its reference to build/layout/centroids.txt. The table gives the distance between the two centroids and what a linear threshold gradient of 1 mV per 100 um along that line does to the current the copy sets, which is gm/ID times the threshold step. The gm/ID figures are those of one finger at its working current in `ngspice -b benches/gmid.sp` (model, tt, 27 C). At ss and 125 C they are 15 to 20 % lower.

| Reference | Copy | Sets | Distance | gm/ID | Current error |
| --- | --- | --- | --- | --- | --- |
| M1, M1C | MN23, MN24 | I1 (VB1) | 23.8 um | 10.6 /V | 0.25 % |
| M2, M2C | MN7, MN8 | I2 (VB2) | 2.1 um | 17.1 /V | 0.04 % |
| MB | MP10 | bleed (VBP) | 3.0 um | 4.6 /V | 0.01 % |
| MP2 | MP15 | I1 replica (vb1_replica) | 0.17 um | 4.3 /V | below 0.01 % |
| MP2 | MP4 | I2 replica (vb2_replica) | 0.16 um | 4.3 /V | below 0.01 % |
| MP2 | MP1 | beta multiplier leg A (core_gate) | 1.4 um | 4.3 /V | below 0.01 % |
| MP2 | MP3 | VREP | 0.24 um | 4.3 /V | below 0.01 % |
| MP2 | MP5 | VC1 | 85.2 um | 4.3 /V | 0.36 % |
| MP2 | MP6 | VC2 | 22.0 um | 4.3 /V | 0.09 % |
| MP2 | MP7 | VREF | 6.8 um | 4.3 /V | 0.03 % |
| MP2 | MP8 | IDET | 85.0 um | 4.3 /V | 0.36 % |
| MP2 | MP9 | sink_gate (ISRV, bleed) | 6.1 um | 4.3 /V | 0.03 % |

The distances are from build/layout/centroids.txt at commit c92e479. A centroid is the mean of a device's finger centres, so a cascode and the device below it have the same figure. In the layout before (commit b83b47f) the replicas of M1 and M2 sat about 138 um below their rows, which cost I2 about 2.4 % for the same gradient. MP5 and MP8 have three fingers, and MP6, MP7 and MP9 have one unit each, so they cannot be centred. Their errors stay below 0.4 % and fall on cascode gates, the servo reference, the detector's bias and the sink line. The kit's mismatch model has no gradient, so the rows in samples cannot show these figures.

## Coupling capacitors

CF, CC2 and C3 were sized on the extracted core, with the whole IP, from `signoff sim signoff/jarnic.toml ac --corner tt,ss_cold,ss_hot` and `noise --corner tt,ss_hot`, all with `--samples 0`. Each variant was the layout of commit b0477fd with the sizes changed in build/jarnic_lna.spice, which the script reads. One unit is 30 by 30 um (about 1.8 pF).

| CF | CC2 | C3 | S11, ss_cold | S11, ss_hot | S11, tt | NF, ss_hot | NF, tt | Least gain, ss_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 4 units | 6 units | 2 units | -10.22 dB | -9.72 dB | -11.75 dB | 4.326 dB | 3.119 dB | 17.14 dB |
| 3 units | 6 units | 2 units | -10.28 dB | -9.79 dB | -11.78 dB | 4.295 dB | 3.087 dB | 17.15 dB |
| 2 units | 6 units | 2 units | -10.25 dB | -9.78 dB | -11.68 dB | 4.252 dB | 3.039 dB | 17.11 dB |
| 4 units | 4 units | 2 units | -10.58 dB | -10.02 dB | -12.35 dB | 4.416 dB | 3.202 dB | 16.84 dB |
| 4 units | 3 units | 2 units | -10.83 dB | -10.21 dB | -12.80 dB | 4.525 dB | 3.302 dB | 16.56 dB |
| 4 units | 6 units | 1 unit | -10.46 dB | -9.99 dB | -11.80 dB | 4.317 dB | 3.120 dB | 17.27 dB |
| 2 units | 6 units | 1 unit | -10.47 dB | -10.03 dB | -11.72 dB | 4.238 dB | 3.036 dB | 17.22 dB |
| 1 unit | 6 units | 1 unit | -10.12 dB | -9.73 dB | -11.22 dB | 4.152 dB | 2.935 dB | 17.07 dB |
| 2 units | 4 units | 1 unit | -10.88 dB | -10.37 dB | -12.34 dB | 4.333 dB | 3.124 dB | 16.91 dB |
| 2 units of 22 by 30 um | 6 units | 1 unit | -10.32 dB | -9.90 dB | -11.51 dB | 4.205 dB | 2.996 dB | 17.16 dB |
| 2 units of 22 by 30 um | 5 units | 1 unit | -10.51 dB | -10.06 dB | -11.78 dB | 4.241 dB | 3.030 dB | 17.04 dB |
| 2 units of 22 by 30 um | 6 units | 1 unit of 30 by 15 um | -10.39 dB | -9.98 dB | -11.51 dB | 4.175 dB | 2.990 dB | 17.12 dB |

Every variant meets gain_band and s11_band with room, so the band edge at 0.3 GHz does not bind any of the three. The choice is set by S11 at ss_hot and by the noise figure:

- CF is 2.7 pF (two units of 22 by 30 um, 200 ohm at 0.3 GHz against Rf of about 390 ohm). A smaller CF lowers NF and takes its bottom plate off RFIN, but at 1.8 pF S11 at ss_hot falls back to -9.73 dB. At 2.7 pF S11 at ss_hot stays 0.18 dB better than with 7.3 pF, and NF at ss_hot is 0.12 dB lower.
- CC2 stays at 10.9 pF, because NF sets it, not the band edge. Each unit less gives S11 about 0.15 to 0.3 dB and costs NF about 0.04 dB at ss_hot, and at three units nf_900 misses 4.5 dB.
- C3 is 0.9 pF (one unit of 15 by 30 um). It forms a divider with about 0.1 pF of G3 wiring and M3 gate, which is flat from 0.3 GHz. Going from one unit to half a unit took 0.03 dB off NF at ss_hot, and the smaller plate is most of the 26 fF that G3 lost.

The last row is the choice. In the schematic it is drawn as 15 by 30 um rather than 30 by 15 um, because the width of a unit is what the capacitor row spends.

## Wiring

The wiring figure of a net is its extracted capacitance to every other net, less the fringe between the two plates of its own MIM capacitors, which the kit's capacitor model already holds. `make extracted` prints it for the five RF nets (jarnic/wiring.py, on build/extracted/jarnic_core.spice). benches/wires.sp still puts the older budget on the schematic core for the device figures of benches/diag.sp.

| Net | Budget | Before (b83b47f) | After (c92e479) | Largest parts after |
| --- | --- | --- | --- | --- |
| RFIN | 80 fF | 169 fF | 117 fF | VSS 90 fF, VC1 13 fF |
| G2 | 250 fF | 355 fF | 345 fF | VSS 224 fF, VC2 74 fF, G3 20 fF |
| RFOUT | 150 fF | 214 fF | 210 fF | D2 58 fF, VSS 41 fF, VBP 38 fF, SB 29 fF |
| X | 100 fF | 68 fF | 55 fF | VSS 21 fF, VDD 12 fF, D1 7 fF |
| G3 | 50 fF | 111 fF | 85 fF | VSS 37 fF, G2 20 fF, VC2 18 fF |

Both columns come from `make extracted` at the commit named (b83b47f and c92e479). RFIN and G3 came down with the smaller CF and C3. RFIN, G2, RFOUT and G3 are still over budget (doc/failures/69-rf-wiring-over-budget.md). About 230 fF of G2 is CC2's bottom plates and the poly heads and risers of M2's 210 gates, and 74 fF to VC2 is inside the M2 row.

## The whole IP on the extracted core

signoff/jarnic.toml gives the core its layout, so every row of the whole IP simulates the extracted core with the detector, the test bus and the control logic as schematics. The nets that the benches probe inside the core (X, G3, D1, D2, pbias, core_gate, core_b_source) are named at jarnic_core's own level, so they keep their names in the extracted netlist, and those with a track carry a label in the layout's top cell.

Magic's netlist has one instance per finger (1386 at commit c92e479), and a whole run on it takes too long for CI (doc/failures/21-extracted-run-time.md). `make extracted` therefore runs `signoff extract` and then jarnic/fingers.py, which merges the fingers that share model, size and nets into one instance with m and mult (mult keeps the kit's mismatch on the whole area). That leaves 172 instances and every capacitor. The merge was checked against Magic's own netlist at tt and ss_hot on the sizes of commit 0036e08, where no figure moved by more than 0.02 dB.

The rows on the extracted core of commit c92e479, from `signoff sim signoff/jarnic.toml ac --corner tt,ss_cold,ss_hot --samples 0` and `noise --corner tt,ss_hot --samples 0`, and `noise --corner ss_hot --samples 20` for the samples:

| Figure | Before | After |
| --- | --- | --- |
| NF, ss_hot | 4.33 dB | 4.171 dB |
| NF, ss_hot, worst of 20 samples | 4.43 dB | 4.247 dB |
| NF, tt (stretch 3.0 dB) | 3.12 dB | 2.989 dB |
| S11, ss_hot | -9.75 dB | -9.988 dB |
| S11, ss_cold | | -10.397 dB |
| S11, tt (stretch -12 dB) | -11.70 dB | -11.525 dB |
| Least gain, ss_hot | 17.12 dB | 17.091 dB |

The before column is the CI run of commit 42b1c37 in the README. At the other corners (ss_cold, ff_cold, ff_hot and ss_hot_rlow, the same benches with `--samples 0`) the least band gain is 17.16 dB (ss_cold), S11 is at most -10.40 dB (ss_cold) and NF at most 3.80 dB (ss_hot_rlow). At the open crossing of doc/crossings.md, ff_hot_rhigh_1v62, S11 moves from -8.74 to -8.92 dB and NF from 4.41 to 4.24 dB (`signoff sim crossings/jarnic_crossings.toml ac` and `noise --corner ff_hot_rhigh_1v62 --samples 0`, extracted), so that crossing is still open on S11. The NF stretch row is met at tt and the S11 stretch row is not. The release's aim of 4.2 dB at ss_hot in 20 samples is missed by 0.05 dB. `signoff run signoff/jarnic_core.toml` passes at commit c92e479 (DRC, LVS, the core bench at the five corners and both faults). The whole of signoff/jarnic.toml was not run on this layout.
