# Whole IP on Magic's extracted netlist: too slow for CI

## What happened

With the core's layout key set in signoff/jarnic.toml, every bench of the whole IP simulated Magic's netlist of jarnic_core, which has one instance for each finger: 1274 transistors and resistors against about 100 in the schematic. The transients slowed down by about the same factor. The start-up bench in its mismatch run took about a minute a sample with eight samples at once, and a whole `signoff run signoff/jarnic.toml` was stopped unfinished after about 30 minutes on 8 cores, against 6 minutes on the schematic core.

## Fix

Fingers that share model, W, L, gate, body and the pair of drain and source nets are one transistor to the simulator, so `make extracted` merges them (jarnic/fingers.py) into one instance with m and mult set to the finger count. Each merged instance carries the mean junction areas of its fingers, with a finger drawn the other way round giving its source side to the drain. mult matters because the kit's mismatch term divides by the square root of W L mult, so a merged M2 sees the spread of its whole area, as the 210 separate fingers do on average.

The merged netlist has 166 instances and every capacitor of Magic's. Its figures agree with Magic's own netlist within 0.02 dB in gain, 0.01 dB in S11 and 0.001 dB in NF at tt and ss_hot (doc/layout.md), and the whole run takes 5 minutes 51 seconds on 8 cores (`signoff run` of signoff/jarnic.toml with the merged netlist, extracted core).
