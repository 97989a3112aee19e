# One-unit replica rows: no room for channel stubs

The bias block's replica cut left MN23 and MN24 with two fingers each and MN7 and MN8 with six. The script drew MN7 and MN8 as before, in two halves at the ends of the M2 row, so one half had a single unit. The first build with the merged schematics stopped with "no room for a stub of vb2_drain between 346.79 and 347.75", and once MN7 and MN8 had moved, with "no room for a stub of VC1 between 68.83 and 70.83" in the MN23 and MN24 row.

## Cause

A one-unit cascode row is about 2 um long and carries four pins that need a stub to the channel (the replica node as a gate and as a drain, the cascode gate and the body tie). The stubs were placed one pin at a time, each in the middle of its pin's span. vb1_replica took stubs at 69.55, 69.59 and 70.30 um, and the second VC1 stub, which needs 0.75 um from any stub of another net, had nowhere left in 68.83 to 70.83 um.

A split of three units also puts the centroid of MN7 off M2's. With two units at one end of the M2 row and one at the other, the two centroids would have been about a sixth of the row apart.

## Fix

- MN7 and MN8 are drawn as one block of three units between two halves of the M2 row. M2's row is split in two, with all of M3's fingers in the first half. The centroid of MN7 is 2.2 um from M2's (build/layout/centroids.txt at commit 656b9a8).
- A stub now goes beside a stub of its own net where one lies in its span (at the same x, so that the two merge), and only otherwise in the middle of the span. Stubs of one net that are closer than 0.75 um but not at the same x are refused, because the first build with this rule left an m3 notch (m3.2 in KLayout and Magic at (33.8, -131.6), `signoff run signoff/jarnic_core.toml` on the tree before commit 656b9a8).

`signoff run signoff/jarnic_core.toml` passes at commit 656b9a8, area 1.4301e5 um2.
