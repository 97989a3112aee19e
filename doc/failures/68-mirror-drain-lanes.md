# PMOS mirror: drain lanes and gate contacts

The first common-centroid mirror put the fingers of nine devices in one array per row, each drain column carrying its own net, and took every column to an m2 bar across the diffusion as the other rows do. The script stopped at once: "5 diffusion nets do not fit in 2.0 um". A 2 um finger holds four bars at the 0.46 um lane pitch, and an interleaved row of the mirror has VDD and up to nine drains.

## Drains out the back

The drains now leave each mirror row on the side away from the channel, in metal1 from a contact at the end of their li1 column to lanes outside the guard ring, like the gates. Only VDD keeps a bar across the band. The first build with this passed LVS and failed DRC with 414 m1.2 errors in KLayout and 3726 met1.2 errors in Magic (`signoff run signoff/jarnic_core.toml`, on the tree just before commit b0477fd). With L = 4 um the generator's gate contacts are metal1 strips as long as the gate, at both ends of every finger, and they left 0.035 um between a strip and the riser of the column beside it.

## Fix

mosrow generates a row whose columns leave at the back with its gate contacts on the channel side only. The back is then free of metal1 apart from the risers. DRC and LVS pass (signoff run at commit b0477fd, and again at 95ad360 with both planted faults caught).

Taking VC2's contacts to G2's side of the M2 row was tried in the same way to see whether the unused contact pads made G2's 74 fF to VC2. The figure did not move (74 fF both ways, `make extracted` on a copy of commit 95ad360), so that change was not kept (doc/failures/69-rf-wiring-over-budget.md).
