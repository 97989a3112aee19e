# What the layout key broke: the start-up fault and the bias unit benches

## Start-up fault no longer caught

Once signoff/jarnic.toml gave jarnic_core its layout, the planted fault startup_removed (MN22 taken out of the bias schematic) stopped failing spec:startup. The drawn core still had MN22, so the extracted netlist no longer matched the patched schematic and every startup run ended in an error before it simulated. A run that errors is no catch, so the faults check failed (`signoff run` of signoff/jarnic.toml with the layout key, extracted core).

The slip a designer would make leaves the device out of both views, so the patch now also takes bias.MN22 out of the floorplan of layout/jarnic_core.tcl, and the fault's build is `make extracted`, which redraws and extracts the core. The faults check of the CI run in the README catches it.

## Bias unit benches out of date

Naming pbias, core_gate and core_b_source as ports of jarnic_bias (so that the benches find them in the extracted core) left benches/unit/bias_unit.sp and bias_startup.sp with 13 nodes on a 16-port cell, and ngspice refused both. bias_unit.sp also still loaded the bias with a plain nfet_01v8 M2 of 560 um. Both decks now connect the three ports and probe them by their new names, and bias_unit.sp carries M2 and M2C as nfet_01v8_lvt of 840 um. Both run clean at every corner of `make crossings` (schematic).
