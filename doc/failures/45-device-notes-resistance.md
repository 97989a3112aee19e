# Notes beside the LNA's devices at three times the kit's resistance

## What failed

The notes beside the servo resistors in cells/jarnic_lna.sch gave RLP and RLP2 (res_high_po_0p35, L = 60) as 186 kohm, R3 (L = 16) as 50 kohm with the G3 pole near 0.9 MHz, RDG2 (L = 64) as 200 kohm and RLQ (L = 10) as 31 kohm. The kit gives 60.7, 16.9, 64.6 and 10.9 kohm at tt, and the G3 pole sits at 2.6 MHz. The note on RDG put the X servo's crossing near 1.5 MHz, where the servo bench reads 414 kHz at tt on the extracted core.

## Cause

Those five values were worked out at about 3.1 kohm per um. The combined library that every bench loads models res_high_po_0p35 as 963 ohm of head plus 995 ohm per um at tt, 27 C. The discrete model of the same device in libs.ref (590 ohm plus 1112 ohm per um) is closer but is not the one simulated either. The benches always ran the kit's devices, so no figure of any run was wrong, only the reasons given for the sizes.

## Fix

Every value stated beside a device in the four schematics was recomputed from the combined library, with one .op of each resistor length and plate size alone at tt (doc/values.md). Only the text lines of the schematics changed. Netlisting the edited jarnic_lna, jarnic_bias and jarnic_det gives the same netlists as before. The loops that those values place were rechecked at tt, ss_cold and ss_hot, and their margins stand.
