# Layout of jarnic_core

The core is drawn by layout/jarnic_core.tcl from the kit's device generators in Magic, with sizes read from the netlists of jarnic_lna and jarnic_bias, and built by `make layout` into build/layout/jarnic_core.gds. signoff/jarnic_core.toml judges it alone: DRC in KLayout and Magic, LVS by netgen, and the core bench on the extracted netlist at the five corners.

## Wiring budget

The match and the gain depend on the capacitance of a few nets far more than on the rest (doc/failures/18-match-and-node-x.md). The schematic is simulated with the budget below in benches/env.sp, and the drawn core must come in under it. The figures are the extracted wiring capacitance of each net to every other net, less the fringe of its own MIM capacitors, which the kit's capacitor model already holds.

| Net | Budget | First cut (extracted) |
| --- | --- | --- |
| RFIN | 80 fF | 199 fF |
| RFOUT | 150 fF | 634 fF |
| X | 100 fF | 345 fF |
| G2 | 100 fF | 400 fF |
| G3 | 50 fF | 188 fF |

The first cut came from `signoff extract signoff/jarnic_core.toml jarnic_core` on the sizes before ML was narrowed. It was clean in both DRC decks, and its core bench gave 13.97 dB at ss_hot on the extracted netlist (doc/failures/20-core-layout-gain.md). Until a cut meets the budget, the whole IP is simulated with the schematic core, and the core's layout key stays out of signoff/jarnic.toml.
