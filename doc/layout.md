# Layout of jarnic_core

The core is drawn by layout/jarnic_core.tcl from the kit's device generators in Magic, with sizes read from the netlists of jarnic_lna and jarnic_bias, and built by `make layout` into build/layout/jarnic_core.gds. signoff/jarnic_core.toml judges it alone: DRC in KLayout and Magic, LVS by netgen, and the core bench on the extracted netlist at the five corners.

## Wiring budget

The match and the gain depend on the capacitance of a few nets far more than on the rest (doc/failures/18-match-and-node-x.md). The schematic is simulated with the budget below in benches/env.sp, and the drawn core must come in under it. The figures are the extracted wiring capacitance of each net to every other net, less the fringe of its own MIM capacitors, which the kit's capacitor model already holds.

| Net | Budget | First cut | Second cut |
| --- | --- | --- | --- |
| RFIN | 80 fF | 200 fF | 169 fF |
| RFOUT | 150 fF | 609 fF | 211 fF |
| X | 100 fF | 232 fF | 105 fF |
| G2 | 100 fF | 400 fF | 351 fF |
| G3 | 50 fF | 188 fF | 76 fF |

Both cuts were extracted by `signoff extract signoff/jarnic_core.toml jarnic_core` on the present netlists (doc/failures/20-core-layout-gain.md has the parts of each figure). The second cut is clean in both DRC decks and matches its schematic, and `signoff run signoff/jarnic_core.toml` passes, with core_gain_band between 16.91 dB (ss_hot) and 18.05 dB (ff_cold) on the extracted core alone.

The whole IP is not yet simulated with the extracted core. With the second cut's wiring put on the schematic in place of the budget, S11 at ss_hot reads -9.05 dB and NF at ss_hot 4.52 dB, against -9 dB and 4.5 dB (`signoff sim signoff/jarnic.toml ac` and `noise --corner ss_hot`, schematic with those loads), so RFIN, G2 and RFOUT have to come down before the core's layout key is set in signoff/jarnic.toml. The row benches also probe inner nets of the core (X, D1, D2), which the extracted netlist names differently, so those nets must be labelled in the layout's top cell first.
