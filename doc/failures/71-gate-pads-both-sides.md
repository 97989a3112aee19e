# G2 and VC2 on both sides of the M2 row

After the first cut, G2 carried 74 fF to VC2, and the layout moved the VC2 contacts to G2's side without any change (doc/failures/68-mirror-drain-lanes.md). On the merged schematics the pair measured 84 fF, out of 351 fF on G2 (`python3 -m jarnic.wiring build/extracted/jarnic_core.spice G2 --parts 6` after `make extracted`, commit 656b9a8).

## Cause

The kit's generator gives a gate shorter than its poly contact (L = 0.15 um) one contact per finger, and it puts the contacts on alternate sides of the row whatever topc and botc say. In the M2 row the gates read G2 VC2 VC2 G2 along each unit, so G2 and VC2 both had pads on both sides. Each net then had a lane on both sides, 1.5 um apart, and the metal1 risers of G2 and VC2 ran side by side from every pad to their lanes. The script's choice of side for a bias gate had no effect, because there was only one pad to choose. The M1 row had the same pattern with RFIN and VC1.

## Fix

mosrow now rewrites such a generated row before it is placed. Every run of neighbouring fingers on one net keeps its pads on one side, the runs alternate, and the pads of a run are joined in poly and li1. Of the two ways round, the one that takes more RF gates to the channel and more bias gates away from it is used. In the M2 row, G2 and G3 face the channel and VC2 and the dummies face away. The edited row is saved under a name of its own, because the generator paints a fresh row over its cell when the next device of the same size asks for it. Before that, a two-finger bias device got the fresh row on top of the edited one, which showed as m1.6 errors in DRC.

| Net | Commit 656b9a8 | Commit e91eee7 | Part that moved |
| --- | --- | --- | --- |
| G2 | 351 fF | 239 fF | VC2 84 to below 1 fF, VSS 230 to 196 fF |
| G3 | 57 fF | 40 fF | VC2 11 fF to below 1 fF |
| RFIN | 109 fF | 94 fF | VC1 11 to 0.6 fF |

The figures are from `make extracted` (jarnic/wiring.py) at the commit named. On the whole IP with the extracted core at ss_hot, NF went from 4.169 to 4.104 dB and S11 from -10.27 to -10.77 dB (`signoff sim signoff/jarnic.toml noise` and `ac --corner ss_hot --samples 0`).
