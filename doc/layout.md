# Layout of jarnic_core

The core is drawn by layout/jarnic_core.tcl from the kit's device generators in Magic, with sizes read from the netlists of jarnic_lna and jarnic_bias, and built by `make layout` into build/layout/jarnic_core.gds. signoff/jarnic_core.toml judges it alone: DRC in KLayout and Magic, LVS by netgen, the core bench on the extracted netlist at the five corners, and a planted layout fault (tests/faults/layout_gates_swapped.patch, two gates swapped in the M2 row) that LVS must catch.

The power-down clamps (MVB3 on VB3, MPDNE on NE and MPDSRV on ISRV) sit in the servo row beside MPD, the older pull-up on SOUT. They are minimum devices on bias nets, and the core's area did not change (1.7761e5 um2 in the CI run of 42b1c37). The supply decoupling (jarnic_decap, about 92,000 um2 of gate) and the pin defaults (jarnic_pins) are leaf cells of the top and are not drawn yet.

![jarnic_core](layout_jarnic_core.png)

## The whole IP on the extracted core

signoff/jarnic.toml gives the core its layout, so every row of the whole IP simulates the extracted core with the detector, the test bus and the control logic as schematics. The nets that the benches probe inside the core (X, G3, D1, D2, pbias, core_gate, core_b_source) are named at jarnic_core's own level, so they keep their names in the extracted netlist, and those with a track carry a label in the layout's top cell.

Magic's netlist has one instance per finger, 1274 in all, and a whole run on it was stopped unfinished after about 30 minutes on 8 cores, with the start-up bench taking about a minute a sample (doc/failures/21-extracted-run-time.md). `make extracted` therefore runs `signoff extract` and then jarnic/fingers.py, which merges the fingers that share model, size and nets into one instance with m and mult (mult keeps the kit's mismatch on the whole area). That leaves 166 instances and every capacitor, and the whole run takes about 6 minutes. The merge costs nothing in accuracy:

| Corner | Figure | Magic's netlist | Merged |
| --- | --- | --- | --- |
| tt | gain_min_db | 17.827 dB | 17.839 dB |
| tt | s11_max_db | -12.215 dB | -12.218 dB |
| tt | nf_900_db | 3.2700 dB | 3.2699 dB |
| ss_hot | gain_min_db | 16.910 dB | 16.927 dB |
| ss_hot | s11_max_db | -9.842 dB | -9.848 dB |
| ss_hot | nf_900_db | 4.4624 dB | 4.4621 dB |

Both columns are from `signoff sim CONFIG ac` and `noise --samples 0` at each corner, extracted, with CONFIG signoff/jarnic.toml and a copy of it without its `extracted` key, on the sizes of commit 0036e08 (before the bias and load changes of doc/failures/22 and 24).

## Wiring

The schematic was sized against the wiring budget below, which benches/wires.sp still puts on the schematic core for the device figures of benches/diag.sp. The figures are the extracted wiring capacitance of each net to every other net, less the fringe between the two plates of its own MIM capacitors, which the kit's capacitor model already holds.

| Net | Budget | First cut | Second cut | Present |
| --- | --- | --- | --- | --- |
| RFIN | 80 fF | 200 fF | 169 fF | 169 fF |
| RFOUT | 150 fF | 609 fF | 211 fF | 214 fF |
| X | 100 fF | 232 fF | 105 fF | 68 fF |
| G2 | 100 fF | 400 fF | 351 fF | 355 fF |
| G3 | 50 fF | 188 fF | 76 fF | 111 fF |

The present column sums the capacitors of build/extracted/jarnic_core.spice from `make extracted` at commit 78861be, net by net, as for the cuts before it. The present layout is the second cut's script on today's sizes: the load ML is shorter and narrower (168/0.35), and C3 has its bottom plate on G3 instead of X (doc/failures/22-crossing-match.md).

The layout stays over the budget at RFIN, G2, RFOUT and G3 (doc/failures/20-core-layout-gain.md has the parts of each figure), and the rows hold on it: in the CI run of the README (commit 2d4cd9f) the whole IP on the extracted core gives NF 4.33 dB and S11 -9.75 dB at ss_hot, with 4.40 dB in the worst of 20 samples. The wiring does cost the match at the crossing of fast transistors with high resistors at 1.62 V and 125 C, which misses S11 by 0.26 dB outside CI (doc/crossings.md).

Most of G2 is fixed by the design. The six 30 by 30 um bottom plates of CC2 put about 70 fF on it, and the 210 gate fingers of M2 another 160 fF or so, in their poly heads and the metal1 risers to the gate lanes (2 mm of edge each). Turning CF over, so that its bottom plate sits on XF instead of RFIN, took RFIN from 169 to 114 fF but moved NF at ss_hot by only 0.01 dB and made S11 0.06 dB worse (`signoff sim signoff/jarnic.toml noise` and `ac --corner ss_hot`, extracted, with CF's plates swapped in the schematic and so in the layout), so the plates stay as drawn.

## Matching of the current mirrors

The mirrors that set the LNA's currents are not drawn for gradients. The replicas MN7/MN8 (I2) and MN23/MN24 (I1) sit in the bias NMOS row, about 138 um below the M2 and M1 rows that they mirror, and the PMOS mirror of pbias has its reference MP2 beside the two rows of MP4 rather than in common centroid. The kit's mismatch model has no gradient, so the rows in 20 samples cannot show what this costs. With gm/ID of M2 near 13 /V, a threshold step of 1 mV across that distance would move I2 by about 1.3 %. The next revision of the layout should put the replica fingers beside the M1 and M2 rows in the same orientation and draw the PMOS mirror in common centroid with dummies (RV17 in doc/design_review.rst).
