# Layout of jarnic_core

The core is drawn by layout/jarnic_core.tcl from the kit's device generators in Magic, with sizes read from the netlists of jarnic_lna and jarnic_bias, and built by `make layout` into build/layout/jarnic_core.gds. A device added to a schematic stops the script with "not placed" until it has a place in the plan near the end of the script. Numbered groups that are still growing (the degeneration units RDEG and the bleed replica's ladder RL) are found by name, so a unit more or less needs no edit. signoff/jarnic_core.toml judges the core alone: DRC in KLayout and Magic, LVS by netgen, the core bench on the extracted netlist at the five corners, and two planted layout faults that LVS must catch (tests/faults/layout_gates_swapped.patch swaps two gates in the M2 row, and tests/faults/layout_mirror_dummy_on_pbias.patch ties two dummies of the PMOS mirror to pbias).

![jarnic_core](layout_jarnic_core.png)

## Floorplan

The rows come in pairs around a routing channel. The upper row of a pair faces down and the lower row faces up.

| Channel | Upper row | Lower row |
| --- | --- | --- |
| 1 (RF) | CF, the Rf and R_B array, RLP, C3, R3, R10 and R11, CC2, RLQ, the bleed resistors (RDEG and RL interleaved) | M1 and M1C, MN23 and MN24, ML, the first half of the M2 row with M3, MN7 and MN8, the second half of the M2 row, MB, MP10, MB |
| 2 | CCOMP, CLP, CLQ, the servo resistors, R12 to R15, RREF, MDBP | the servo's transistors and the clamps |
| 3 | MN1 to MN12, two parts of MN13 | the enables, the start-up branch, MP11 to MP14, MPREF, MP16, MCB3, MDC1, MDC2, the third part of MN13 |
| 4 to 6 | the PMOS mirror, rows 0, 2 and 4 | the PMOS mirror, rows 1, 3 and 5, with C1 and C2 at the right ends of rows 4 and 5 |

The RF devices sit in signal order from RFIN on the left, so no RF net needs a riser. The area is 1.6121e5 um2 (529 by 305 um, jarnic_core.area_um2 in `signoff run signoff/jarnic_core.toml` at commit ffca440), against 1.7761e5 um2 in the release before and 1.4348e5 um2 at commit db45008, before the VB2 replica went back to 16 fingers (doc/failures/53) and the servo's output mirror doubled. The width is set by the lower RF row, and every other row is kept shorter than it: the PMOS mirror takes six rows rather than four, because MP4 grew with the replica, and MN13 (210 sink fingers of 1 um) is drawn in three parts over the two bias rows with its finger size kept, which keeps its ratio to MN11 and MN12. C1 and C2 sit at the ends of the mirror's two lowest rows, where vb1_replica and vb2_replica already have tracks.

The power-down clamps (MVB3 on VB3, MPDNE on NE, MPDSRV on ISRV and MNCPD on NC) sit in the servo row beside MPD. The supply decoupling (jarnic_decap) and the pin defaults (jarnic_pins) are leaf cells of the top and are not drawn yet.

## Gate pads and diffusion contacts

Two details of the rows matter for the RF wiring (doc/failures/71-gate-pads-both-sides.md and 72-rfout-drain-columns.md):

- A gate shorter than its poly contact (L = 0.15 um) gets one contact per finger from the generator, on alternate sides. mosrow moves the pads so that every run of fingers on one net has its pads on one side, joined in poly and li1, with the runs alternating. In the M2 row G2 and G3 face the channel and VC2 faces away, so no riser of G2 runs beside one of VC2. The edited row is saved under its own name (a suffix _S and a number), because the generator would otherwise paint a fresh row over it for the next device of the same size.
- The diffusion contacts of the M2 rows (with MN7 and MN8) cover half of each finger, and those of MB 30 %, set in the array coverage near the top of the script. Shorter li1 columns on RFOUT couple less to the D2 and SB columns beside them. A row of four lanes across the band, as in the M2 row, needs at least half coverage at 4 um fingers.

## Matched groups

The replicas that set I1 and I2 are drawn in the RF row with the devices they copy, from the same generator, in the same orientation and with the same finger (4 um by 0.15 um). Each replica is a cascode row like the one it copies, with two dummies on VSS at each end. MN23 and MN24 sit right of M1 and M1C. MN7 and MN8 (16 fingers, eight units) sit as one block between the two halves of the M2 row, and their centroid falls 2.2 um from M2's. The bleed's replica MP10 sits between the two halves of MB, with MB's finger (8 um by 1 um, 110 fingers in the schematic as drawn) and MB's 30 % contact coverage, so its centroid is MB's.

The bleed resistors form one row of res_high_po_5p73 segments of the same length: the degeneration units RDEG in parallel and the ladder RL in series. The ladder's segments are spread evenly among the units, so both groups have nearly the same centroid. Each node of the ladder keeps to one side of the row, so the ladder needs no channel track. With eleven units and five ladder steps an exact common centroid is impossible, and the two centroids are 0.9 um apart.

The PMOS mirror of pbias takes six rows, made by `mirrorplan` from a list of devices and a reference (MP2). Devices with MP2's finger width (2 um by 4 um) and an even finger count are interleaved in one array per row, in units of two fingers around a drain column. Each row of the array reads the same from both ends, so every such device is centred in x. Units go in pairs to rows that sit symmetrically about the middle (0 and 5, 1 and 4, 2 and 3), so the devices are centred in y too wherever their unit count divides by four. A device with an odd number of units leaves one unit in the middle of a row. MP4 (2.016 um fingers), MP8 (2.1 um), MP1 (15 fingers), MP5 (three fingers) and MP7 (one finger) cannot join the array, so they are drawn as pieces at the ends of the rows, in pairs that are point-symmetric about the middle where they have more than one finger. Every array and piece has two dummies at each end with their gates on VDD. A piece of odd fingers ends on its drain column, so the first dummy there is an off PMOS from the drain net to VDD, which LVS counts: the schematic carries these as DUM_MP1, DUM_MP4, DUM_MP5, DUM_MP7 and DUM_MP8, one finger a piece. A dummy gated by its drain net instead coupled that net to the n-well and lifted the multiplier during the supply ramp (doc/failures/54-mirror-dummy-gate.md). The drains leave each row on the side away from the channel, and those rows have their gate contacts on the channel side only (doc/failures/68-mirror-drain-lanes.md).

The script writes the centroid of every matched device against its reference to build/layout/centroids.txt. The table gives the distance between the two centroids and what a linear threshold gradient of 1 mV per 100 um along that line does to the current the copy sets, which is gm/ID times the threshold step. The gm/ID figures are those of one finger at its working current in `ngspice -b benches/gmid.sp` (model, tt, 27 C), from the first cut, and were not run again on the new bias currents. At ss and 125 C they are 15 to 20 % lower. For the bleed resistors the last column is the ratio error for a sheet-resistance gradient of 1 % per 100 um.

| Reference | Copy | Sets | Distance | gm/ID | Error |
| --- | --- | --- | --- | --- | --- |
| M1, M1C | MN23, MN24 | I1 (VB1) | 22.7 um | 10.6 /V | 0.24 % |
| M2, M2C | MN7, MN8 | I2 (VB2) | 2.2 um | 17.1 /V | 0.04 % |
| MB | MP10 | bleed (VBP) | 0.0 um | 4.6 /V | 0 |
| RDEG1 to RDEG11 | RL1 to RL5 | bleed share | 0.9 um | | below 0.01 % |
| MP2 | MP15 | I1 replica (vb1_replica) | 3.7 um | 4.3 /V | 0.02 % |
| MP2 | MP4 | I2 replica (vb2_replica) | 1.4 um | 4.3 /V | below 0.01 % |
| MP2 | MP1 | beta multiplier leg A (core_gate) | 4.6 um | 4.3 /V | 0.02 % |
| MP2 | MP3 | VREP | 3.1 um | 4.3 /V | 0.01 % |
| MP2 | MP5 | VC1 | 40.0 um | 4.3 /V | 0.17 % |
| MP2 | MP6 | VC2 | 3.8 um | 4.3 /V | 0.02 % |
| MP2 | MP7 | VREF | 202.4 um | 4.3 /V | 0.87 % |
| MP2 | MP8 | IDET | 39.5 um | 4.3 /V | 0.17 % |
| MP2 | MP9 | sink_gate (ISRV, bleed) | 11.4 um | 4.3 /V | 0.05 % |

The distances are from build/layout/centroids.txt at commit ffca440. A centroid is the mean of a device's finger centres (of its segments' heads for a resistor), so a cascode and the device below it have the same figure. MP7 now has a single finger, which sits at the left end of row 0, and it carries the largest error of the table, about 0.9 % of VREF for this gradient. At most that moves RFOUT's set point by about 5 mV (0.39 V of VREF over the sense ratio of 0.74), well inside the 30 mV that rfout_cascode_room keeps at ss_hot_rlow. MP5 and MP8 have three fingers, and MP6 and MP9 have one unit each, so they cannot be centred either. The kit's mismatch model has no gradient, so the rows in samples cannot show these figures.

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

The wiring figure of a net is its extracted capacitance to every other net, less the fringe between the two plates of its own MIM capacitors, which the kit's capacitor model already holds. `make extracted` prints it for the five RF nets (jarnic/wiring.py, on build/extracted/jarnic_core.spice). `python3 -m jarnic.wiring build/extracted/jarnic_core.spice G2 --parts 6` also lists the largest parts of a net by the net on the other side, which is how the couplings below were found. benches/wires.sp still puts the older budget on the schematic core for the device figures of benches/diag.sp.

| Net | Budget | Commit c92e479 | Commit db45008 | Largest parts at db45008 |
| --- | --- | --- | --- | --- |
| RFIN | 80 fF | 117 fF | 94 fF | VSS 82 fF, SLQ 5.5 fF |
| G2 | 250 fF | 345 fF | 228 fF | VSS 191 fF, G3 9.7 fF, D2 6.9 fF |
| RFOUT | 150 fF | 210 fF | 141 fF | VSS 42 fF, D2 40 fF, VBP 18 fF, SB 15 fF |
| X | 100 fF | 55 fF | 54 fF | VSS 24 fF, VDD 11 fF, D1 7.4 fF |
| G3 | 50 fF | 85 fF | 39 fF | VSS 24 fF, G2 9.7 fF |

Both columns come from `make extracted` at the commit named. G2, RFOUT, X and G3 are within budget. The gate pads took G2's 84 fF to VC2 and G3's 11 fF to VC2 to below 1 fF, and RFIN's 11 fF to VC1 to 0.6 fF. The shorter diffusion contacts took RFOUT from 207 to 140 fF. Drawing M3 in the first half of the M2 row only also halved the length of the G3 lane. RFIN is still 14 fF over. Most of its 82 fF to VSS is CF's two bottom plates, the M1 gate lane and the RFIN track, and CF's size is set by S11 (see above).

## The whole IP on the extracted core

signoff/jarnic.toml gives the core its layout, so every row of the whole IP simulates the extracted core with the detector, the test bus and the control logic as schematics. The nets that the benches probe inside the core (X, G3, D1, D2, pbias, core_gate, core_b_source) are named at jarnic_core's own level, so they keep their names in the extracted netlist, and those with a track carry a label in the layout's top cell.

Magic's netlist has one instance per finger (1419 at commit db45008), and a whole run on it takes too long for CI (doc/failures/21-extracted-run-time.md). `make extracted` therefore runs `signoff extract` and then jarnic/fingers.py, which merges the fingers that share model, size and nets into one instance with m and mult (mult keeps the kit's mismatch on the whole area). That leaves 208 instances and every capacitor. The merge was checked against Magic's own netlist at tt and ss_hot on the sizes of commit 0036e08, where no figure moved by more than 0.02 dB.

The rows on the extracted core of commit db45008 come from `signoff sim signoff/jarnic.toml ac --corner tt,ss_cold,ss_hot --samples 0`, `noise --corner tt,ss_hot --samples 0` and `noise --corner ss_hot --samples 20`. The schematics changed between the two columns (the servo, bleed and bias work merged at commits 44c2150, fe29de4 and 921118f), so the difference is not the layout's alone.

| Figure | Commit c92e479 | Commit db45008 |
| --- | --- | --- |
| NF, ss_hot | 4.171 dB | 4.106 dB |
| NF, ss_hot, worst of 20 samples (aim 4.2 dB) | 4.247 dB | 4.155 dB |
| NF, tt (stretch 3.0 dB) | 2.989 dB | 2.955 dB |
| S11, ss_hot | -9.988 dB | -10.759 dB |
| S11, ss_cold | -10.397 dB | -11.047 dB |
| S11, tt (stretch -12 dB) | -11.525 dB | -12.175 dB |
| Least gain, ss_hot | 17.091 dB | 17.641 dB |

On the schematics of the first merge, the steps of this revision can be told apart. At commit 656b9a8 (new devices placed, pads and contacts as before) NF at ss_hot was 4.169 dB and S11 at ss_hot -10.27 dB. The gate pads (commit e91eee7) gave 4.104 dB and -10.77 dB, and the shorter contacts (commit dd206f7) 4.093 dB and -10.77 dB. At dd206f7 the worst of 20 samples at ss_hot was 4.159 dB and S11 at the crossing ff_hot_rhigh_1v62 was -9.557 dB. All are `signoff sim` runs with the same commands as above on the extracted core.

At the open crossing of doc/crossings.md, ff_hot_rhigh_1v62, S11 is -9.538 dB on the extracted core of commit db45008 (`signoff sim crossings/jarnic_crossings.toml ac --corner ff_hot_rhigh_1v62 --samples 0`), against -8.92 dB at commit c92e479, so that crossing now meets -9 dB. At the other corners (`ac --corner ff_cold,ff_hot,ss_hot_rlow` and `noise --corner ss_hot_rlow,ff_hot`, with `--samples 0`) the least band gain is 17.81 dB and S11 at most -11.57 dB, both at ss_hot_rlow, and NF is at most 3.78 dB (ss_hot_rlow). NF at the crossing, noise at ff_cold and the whole of signoff/jarnic.toml were not run on this layout. `signoff run signoff/jarnic_core.toml` passes at commit db45008 (DRC, LVS, the core bench at the five corners and both faults).
