# Extracted core: gain lost to the wiring

The drawn jarnic_core (layout/jarnic_core.tcl, `make layout`) has to meet the wiring budget that benches/env.sp puts on the schematic. The budget is the total extracted capacitance of a net to every other net, leaving out the fringe between the two plates of its own MIM capacitors. The first cut missed it on every RF net by two to four times, and its gain on the core bench fell to between 14.97 dB (ss_hot) and 16.80 dB against 19.12 dB (tt) and 18.57 dB (ss_hot) on the schematic.

## What the first cut got wrong

The first cut placed every device in long single rows and routed each net on an m2 track in every channel it touched, joined by an m3 riser at the left edge of the block. Each RF net therefore ran 700 to 1000 um of track at 0.3 um from its neighbours. RFOUT crossed three channels beside VBP, SB and the servo nets, and X and G2 did the same in two. The generator's full metal1 columns over every source and drain added about 0.18 fF/um of coupling between neighbouring columns, which put 154 fF between RFOUT and D2 inside the M2 and M2C row and 133 fF between RFOUT and SB along the 440 fingers of MB.

## Second cut

The second cut keeps the same generators and router and changes four things:

- The RF devices share the first channel, in signal order from the RFIN side: M1 and M1C, ML folded to 60 fingers of 4 um, the interleaved M2, M2C and M3 row, and MB folded to 110 fingers of 8 um in two blocks of 55. CF, the Rf and R_B array, RLP, C3, R3, R10 and R11, CC2, RLQ and RDEG sit above them. No RF net needs a riser.
- A net that both rows of a channel use gets one track there, and RF tracks keep 3 um from their neighbours.
- Diffusion columns stay in li1 with one contact under their m2 bar, and the RF bars (RFOUT, X) take the band edge towards the channel. Gate lanes on a side that carries an RF gate are 1.5 um apart.
- The gates of VC1, VC2, VBP and LG are taken out on the side away from the channel where a finger has a contact at both ends.

| Net | Budget | First cut | Second cut | Largest parts in the second cut |
| --- | --- | --- | --- | --- |
| RFIN | 80 fF | 200 fF | 169 fF | VSS 140 fF (CF bottom plates, M1 gates, 460 um of track) |
| RFOUT | 150 fF | 609 fF | 211 fF | D2 58 fF, VSS 41 fF, VBP 38 fF, SB 30 fF |
| X | 100 fF | 232 fF | 105 fF | VSS 65 fF (C3 bottom plates, M1C and ML drains) |
| G2 | 100 fF | 400 fF | 351 fF | VSS 229 fF, VC2 75 fF |
| G3 | 50 fF | 188 fF | 76 fF | VSS 31 fF, G2 20 fF, VC2 16 fF |

| Corner | First cut | Second cut |
| --- | --- | --- |
| tt | | 17.83 dB |
| ss_cold | | 16.93 dB |
| ss_hot | 14.97 dB | 16.91 dB |
| ff_cold | | 18.05 dB |
| ff_hot | 16.80 dB | 17.93 dB |

Both cuts are extracted against the same netlists, with the smaller ML, so the first cut's X is lower here than the 345 fF it had with the old ML (RFOUT had 634 fF then). The first cut's gains are its least and greatest over the five corners.

## What is still over budget

G2 and RFIN are the bottom plates of CC2 and CF (the schematic puts the RFIN plate of CC2 on top, and LVS keeps that order). Six 30 by 30 um m3 plates give G2 about 70 fF to the substrate before any wire is drawn, and the four of CF give RFIN about 45 fF. Most of the rest of G2 is the 210 gate fingers of M2. At L = 0.15 the generator puts the gate contacts of neighbouring fingers at alternate ends, and the M2 and M2C fingers pair as G2, VC2, VC2, G2, so G2 and VC2 both need a lane on each side of the row. A row that keeps G2 on one side needs its own finger pattern. RFOUT keeps 58 fF to D2 in the li1 columns of the cascode row, which moves only with the drain area of M2C.

## Runs

Every figure here is from the extracted layout except the schematic gains above. The gains are from `signoff run signoff/jarnic_core.toml` (build/signoff/jarnic_core/spec/values.csv). The schematic gains are from `signoff sim signoff/jarnic_core.toml core --corner tt --schematic` and `--corner ss_hot`. The capacitances are sums of the C elements of build/extracted/jarnic_core.spice written by `signoff extract signoff/jarnic_core.toml jarnic_core`, for each net against every other net, less those between the two nets of a MIM capacitor.
