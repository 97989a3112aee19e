# RFOUT coupled to D2 and SB along the drain columns

With the gate pads sorted (doc/failures/71-gate-pads-both-sides.md), RFOUT still carried 207 fF against a budget of 150 fF. Its largest parts were D2 62 fF, VBP 38 fF, VSS 37 fF and SB 29 fF (`make extracted` at commit e91eee7, `python3 -m jarnic.wiring ... --parts`).

## Cause

In the M2 row each RFOUT column sits between two M2C gates with a D2 column on the far side of each, and in the MB row each RFOUT column has an SB column on each side, two gates away. The generator contacts every diffusion column over the whole finger, so each RFOUT column is a li1 strip 4 um long in the M2 row and 8 um long in the MB row, beside the gates and the strips of the other nets.

## Fix

The diffusion contacts of M2, M2C and M3 now cover half of each finger (MN7 and MN8 too, so that the replica stays drawn like M2), and those of MB cover 30 %. The contacts that remain carry the current with little loss, because they are still a long row of contacts in parallel, and the extracted netlist has no diffusion resistance to show for it anyway. Coverage of 35 % in the M2 row leaves too little band for its four lanes ("4 diffusion nets do not fit in 1.48 um").

| Variant | RFOUT | Largest parts |
| --- | --- | --- |
| Full contacts (e91eee7) | 207 fF | D2 62, VBP 38, VSS 37, SB 29 fF |
| M2 and MB rows at 50 % | 151 fF | VSS 41, D2 40, VBP 24, SB 19 fF |
| M2 rows at 50 %, MB at 30 % (dd206f7) | 140 fF | VSS 41, D2 40, VBP 18, SB 15 fF |

The variants were extracted with Magic from a copy of the script, and the last row again with `make extracted` at commit dd206f7. G2 fell from 239 to 228 fF on the way. On the whole IP with the extracted core at ss_hot, NF went from 4.104 to 4.093 dB and S11 stayed at -10.77 dB (`signoff sim signoff/jarnic.toml noise` and `ac --corner ss_hot --samples 0`).
