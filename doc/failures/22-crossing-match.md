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

## Fix

The load ML went from W = 240 to 120 um at L = 0.5 (60 fingers). It has 0.8 V across it, so the higher Vdsat costs nothing. C3 was turned over, so that its bottom plate sits on G3 instead of X. The extracted wiring at X fell from 105 to 63 fF. On the extracted core S11 at ff_hot_rhigh_1v62 now reads -9.04 dB, from -8.72 dB with the bias of doc/failures/24-noise-in-mismatch-at-ss-hot.md just before, and at ss_hot -10.12 dB, where it was -9.63 dB. ff_hot_rhigh_1v62 is now a corner of signoff/jarnic.toml, with its own row s11_crossing_fast, so CI keeps it.

The extracted figures are from `make crossings` (`signoff sim crossings/jarnic_crossings.toml ac --corner CORNER --samples 0`). The schematic S11 is from the same command with `--schematic`, and gm1 and Rf are from the schematic's diag bench (`signoff sim crossings/jarnic_crossings.toml diag --schematic --corner CORNER --samples 0`).
