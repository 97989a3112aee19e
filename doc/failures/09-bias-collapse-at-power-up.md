# Chain at ss_cold: 0.7 dB of gain

The first whole run gave 0.7 dB in the chain bench at ss_cold, while the ac bench at that corner gave 17.7 dB. A rerun with the bias nodes saved showed the beta multiplier starting during the 1 us supply ramp, overshooting, and collapsing at 2 us. RFIN's 100 pF block was charging through the 6.9 kohm bias resistor straight from the core gate of the beta multiplier, which can source only 10 to 15 uA. The start-up sensed VB1, which the 100 pF held up, so it did not kick the loop again until 12 us.

VB1 now comes from a replica branch of its own (one M1 finger with its cascode, 96 uA), so the charge at RFIN never loads the core, and the start-up senses the core gate again. The servo output then slewed from VDD at 0.15 V/us at ss_cold and RFOUT settled only at 12 us. The servo tails were raised from 2 to 4 uA each and the chain bench runs to 14 us. The chain at ss_cold now gives 17.2 dB (whole run of this release) with the bias steady from 1 us.

Figures are from the schematic: the first from the chain bench in the whole `signoff run`, the node traces from a rerun of that deck at ss_cold with the bias nodes saved, and the last from the whole `signoff run` of `bash .ci/run`.
