# Bias block, first cut

- A plain diode replica of M1 carried 30 % more current than M1 at the same VGS, because it sits at VDS = VGS while M1 sees 0.41 V and DIBL at L = 0.15 is strong. Every replica now has a cascode finger on VC1 or VC2.
- Current ratios made with nf were wrong: an nfet of L = 2 carries 0.81 uA a finger at nf = 5 and 1.18 uA at nf = 1. Every ratioed device in the bias block is nf = 1 with m.
- pfet_01v8_lvt has no model at L = 0.15, so the switches use L = 0.35.
- The loop stalled at ss_cold when the second leg's cascode sat on VC1, which was still low. That cascode is now an lvt device on the core gate.
- The start-up released too early and the loop collapsed while the 100 pF at RFIN charged from the core gate. The start-up was moved to sense VB1; the lasting fix is VB1's own replica branch (09).
- VREP on one finger moved 0.97 mV for the tester's 0.86 uA. It now has two fingers (0.5 mV).
- In that first cut, removing the start-up device left the loop dead through the ramp (iref ratio below 1e-6 at every corner), while a .op still found the live state, so the start-up is shown by the transient only.

Figures are from the schematic of the bias block alone, run by hand with benches/unit/bias_unit.sp and bias_startup.sp on the first cut.
