# S11 at fast transistors with high resistors, hot, 1.62 V

At ff_hot_rhigh_1v62 (ff, 1.62 V, 125 C, resistors and capacitors high) the ac bench on the extracted core read -8.91 dB of S11 at 0.96 GHz, which misses the specification's -9 dB. The locked corners never pair fast transistors with high resistors, so CI did not see it.

| Corner | S11, extracted | S11, schematic | gm1 | Rf |
| --- | --- | --- | --- | --- |
| ff_hot_rhigh_1v62 | -8.91 dB | -11.07 dB | 19.6 mS | 449 ohm |
| ff_hot_rhigh (1.98 V) | -9.60 dB | | | |
| ss_hot | -9.85 dB | | 19.8 mS | 446 ohm |
| ff_hot | -12.27 dB | | 26.0 mS | 340 ohm |

Nothing saturates at this corner. The least saturation margin is 0.126 V, on M2. The constant-gm bias holds gm1 Rf near 8.8, so high resistors at 125 C push gm1 under 1/Rs and the input resistance rises above 50 ohm. The fast devices at 1.62 V take a further 0.7 to 0.9 dB off ss_hot and ff_hot_rhigh.

## Cause

The input conductance is (1 - Av) / Rf, with Av the gain from RFIN to X. At this corner Av was only -5.2 at 300 MHz, with 20 degrees of phase lag, against the -7.8 that gm1 Rf allows. The load at X was 0.69 mS in parallel with 0.57 pF (schematic, from Av and the operating point), so the capacitance at X, not its resistance, held the gain down across the band. Longer cascode and load devices (M1C at L = 0.3, ML at L = 1) raised the output resistance at X but left Av and S11 as they were, since their larger drains added capacitance. Those two attempts read -8.65 and -7.54 dB at the crossing on the schematic with the wiring budget, against -9.30 dB before (the ac bench with the input impedance printed, `--schematic`).

## Attempts

| Attempt | Schematic, wiring budget | Extracted | What else it did |
| --- | --- | --- | --- |
| Before (ML 240/0.5, M1C 96/0.15) | -9.30 dB | -8.72 dB | |
| M1C at L = 0.3, W = 192 | -8.65 dB | | larger drain at X |
| M1C as above, ML at L = 1, W = 480 | -7.54 dB | | larger drains at X |
| ML 120/0.5, C3 turned over | -9.69 dB | -9.04 dB | X fell to 0.27 V at ss_hot_rlow: the load could no longer carry M1's current with the X servo at its rail, S11 there -5.1 dB |
| ML pfet_01v8_lvt, 120 to 160 um | -8.71 to -8.92 dB | | |
| ML 168/0.35, C3 turned over (kept) | -9.40 dB | -8.74 dB | X held at ss_hot_rlow, servo output 0.30 V |

The load has to carry M1's largest current, at ss_hot_rlow, with 1.62 V and slow hot PMOS, so it cannot shrink enough to matter at X. The short load was kept because it holds X at ss_hot_rlow with more room than the old one (the X servo's output at 0.30 V against 0.28 V) and reads 0.1 dB better at the crossing on the schematic. C3 turned over moves its bottom plate from X to G3, which C3 joins to X again, so it makes no difference that the extraction can show.

The crossing stays open, as the listed miss crossing_s11_fast in signoff/pending, with -8.74 dB as its best extracted figure. What would mend it is less capacitance at RFIN and X in the drawn core (RFIN 169 fF and G2 355 fF against budgets of 80 and 100 fF) or a match that does not lean on the gain at X.

The first extracted figure (-8.91 dB) is from `make crossings` at commit 0036e08. The extracted figures of the attempts are from `signoff sim crossings/jarnic_crossings.toml ac --corner ff_hot_rhigh_1v62 --samples 0` on each trial drawn and extracted by `make extracted`. Their schematic figures are from the same bench with the wiring budget of benches/wires.sp included and the input impedance printed, run with `--schematic` on each trial netlist. gm1, Rf and the device conductances are from the diag bench on the schematic at the same corner.
