# RF wiring still over budget

The release asks for RFIN 80 fF, G2 250 fF, RFOUT 150 fF, X 100 fF and G3 50 fF of wiring (doc/layout.md, Wiring). The redrawn core meets X only.

| Net | Budget | Commit b83b47f | Commit c92e479 | What is left |
| --- | --- | --- | --- | --- |
| RFIN | 80 fF | 169 fF | 117 fF | VSS 90 fF (CF's two bottom plates, the M1 gate lanes and the RFIN track), VC1 13 fF |
| G2 | 250 fF | 355 fF | 345 fF | VSS 224 fF, VC2 74 fF, G3 20 fF |
| RFOUT | 150 fF | 214 fF | 210 fF | D2 58 fF, VSS 41 fF, VBP 38 fF, SB 29 fF |
| X | 100 fF | 68 fF | 55 fF | |
| G3 | 50 fF | 111 fF | 85 fF | VSS 37 fF, G2 20 fF, VC2 18 fF |

All figures are from `make extracted` at the commit named (jarnic/wiring.py).

## Causes

The smaller CF and C3 took 52 fF off RFIN and 26 fF off G3, and nothing else in this revision moved the RF nets much. What remains sits inside the RF devices rather than in the channel:

- G2 to VC2 (74 fF) is most likely in the M2 row, where every M2 finger shares its D2 column with an M2C finger. Moving VC2's gate contacts to G2's side did not change it (doc/failures/68-mirror-drain-lanes.md).
- G2 to VSS (224 fF) is mostly CC2's six bottom plates and the poly heads and metal1 risers of 210 gates, which the release takes as fixed at about 230 fF.
- RFOUT to D2, SB and VBP (125 fF) most likely comes from the li1 columns and gate lanes of the M2 and MB rows, where RFOUT alternates with D2 and SB along 880 um of drain.
- G3 to G2 and VC2 (38 fF) come from M3's fingers, which sit among M2's, so the G3 lane runs the length of the M2 row beside the G2 lane.

## The order of the top row

Moving R10, R11 and CC2 next to CF (commit 94e9baf) took RFIN to 105 fF and G2 to 336 fF, but the Rf array moved right with them and X rose to 70 fF. On the whole IP, extracted, S11 at ss_hot went from -9.988 to -9.811 dB and NF at ss_hot from 4.171 to 4.156 dB (`signoff sim signoff/jarnic.toml ac` and `noise --samples 0`). S11 at ss_hot has the least margin, so that order was taken back. Two other orders gave RFIN 112 and 114 fF (`make extracted` on a copy).

## Effect and what is next

The rows hold on this layout: NF 4.171 dB and S11 -9.988 dB at ss_hot, NF 4.247 dB in the worst of 20 samples at ss_hot (doc/layout.md, from the extracted core at commit c92e479). Getting G2 and RFOUT into budget needs a different drawing of the M2 and MB rows: M2 and M2C in separate rows with D2 on a short strap, or gates strapped in poly in groups so that fewer heads and risers reach G2. Either changes D2 and the noise of M2, so it has to be judged by NF at ss_hot. Turning CC2 over would move its bottom plates from G2 to RFIN, which is further over budget.
