# Synthesised control logic: outputs joined by assigns

## What happened

The first synthesis of rtl/jarnic_ctrl.sv (`make netlists`, Yosys with abc on the typical Liberty) ended in `assign ENB = PD;`, because ENB is PD itself once the double inversion is folded. A SPICE subcircuit cannot join two ports without an element between them, and the kit has no zero-ohm device for it, so rtl/verilog_to_spice.py refuses the netlist ("joins two ports, which needs a buffer cell").

Running `insbuf -buf sky130_fd_sc_hd__buf_1 A X` straight after abc was no better. abc leaves every output on an internal wire with an assign to the port, so insbuf put a buffer on all thirteen of them and the netlist grew from 9 to 22 cells.

## Fix

rtl/synth.tcl runs `opt_clean -purge` after abc, which moves the port names onto the gate outputs, and only then `insbuf`. The one assign left is ENB, which gets a buf_1 from PD. The netlist has ten cells (and3_1, buf_1, three clkinv_1, nand2_1, nand3_1, nor2_1, two nor3b_1). The generator still fails on any assign between two ports, so a later synthesis that brings one back stops the build.
