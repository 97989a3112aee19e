# Planted model fault: a halved cascode bias resistor raised the intercept

## What happened

The first slip planted for the model's rows was R13, which sets M2's cascode gate VC2, typed as res_high_po_0p69 at the length worked out for res_high_po_0p35, so it had about half of its 48 kohm. We expected M2 to lose drain voltage and the core to compress early. Instead the gain fell from 17.4 to 12.3 dB at ss_cold and from 18.1 to 13.6 dB at tt, and with less swing at RFOUT the intercept rose to -5.12 dBm at ss_cold and -2.79 dBm at tt. The model followed the transistors within 0.04 dB in intercept and 0.05 dB in gain, so neither model row failed. The slip is caught by the gain rows, not by the model's.

## Fix

The planted slip is now RLQ, the upper leg of the RFOUT servo's sense divider, typed 1 um long in place of 10 um (tests/faults/rfout_sense_short.patch). The servo then holds RFOUT near VREF, as in the core that doc/failures/17-intercept-cascode.md describes, and M2's cascode leaves saturation on the two-tone peaks while the gain stays at 16.9 dB. The model reads -11.14 dBm at ss_cold against -11.09 dBm for the transistors, so spec:iip3 fails there.

Both slips were run in a copy of the tree with the patch applied and `make netlists extracted`, with `taskset -c 4,5 signoff sim signoff/jarnic.toml model --corner C --samples 0 --out /tmp/model/fault_C` (model fitted on the patched extracted core, against the whole IP with that core).
