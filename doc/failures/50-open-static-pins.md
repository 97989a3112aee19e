# Open static pins had no level

PD and TSEL1 and TSEL0 went straight to the gates of the control logic. With a pin left open, modelled as 1 Gohm to mid-rail, the whole IP drew up to 74.4 uA at ff, 1.98 V with PD high (doc/crossings.md), 36.7 uA in power-down at ff_hot with each TSEL pin open, and in normal mode at tt TEST sat at 854 mV with the detector selected.

## Cause

A CMOS input at mid-rail conducts through both of its devices, and the decode reads it as either level. Nothing in the macro gave the pins a default, and the datasheet stated no tie-off rule.

## Fix

A new leaf cell, jarnic_pins, pulls PD up to VDD and each TSEL pin down to VSS with long, narrow devices. An open PD then powers the part down and open TSEL pins read 00. The first cut used one nfet_01v8 of 0.5/20 um for each TSEL pin, which sinks about 3 uA from a pin driven high (an ngspice .op of the device alone at tt, ff_hot and ss_cold, schematic, while the cell was drawn up before commit 331a80f). Three in series bring that to 0.98 to 1.17 uA. The PMOS pull-up (0.5/20 um) sources 0.35 to 0.98 uA into a PD pin driven low (the same kind of .op of the devices as committed in 331a80f). Against a 1 Gohm leak to mid-rail both hold the pin within a few millivolts of its rail. The supply bench reads the current with TSEL open in both modes and with every pin open, and rows pins_open_pd, tsel_open_pd, tsel_open_normal and test_tsel_open hold those figures.
