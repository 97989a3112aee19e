# S11 at fast transistors with high resistors, hot, 1.62 V

At ff_hot_rhigh_1v62 (ff, 1.62 V, 125 C, resistors and capacitors high) the ac bench on the extracted core reads -8.91 dB of S11 at 0.96 GHz, which misses the specification's -9 dB. The locked corners never pair fast transistors with high resistors, so CI did not see it.

| Corner | S11, extracted | S11, schematic | gm1 | Rf |
| --- | --- | --- | --- | --- |
| ff_hot_rhigh_1v62 | -8.91 dB | -11.07 dB | 19.6 mS | 449 ohm |
| ff_hot_rhigh (1.98 V) | -9.60 dB | | | |
| ss_hot | -9.85 dB | | 19.8 mS | 446 ohm |
| ff_hot | -12.27 dB | | 26.0 mS | 340 ohm |

Nothing saturates at this corner. The least saturation margin is 0.126 V, on M2. The constant-gm bias holds gm1 Rf near 8.8, so high resistors at 125 C push gm1 under 1/Rs and the input resistance rises above 50 ohm. The fast devices at 1.62 V take a further 0.7 to 0.9 dB off ss_hot and ff_hot_rhigh. The schematic with the wiring budget still meets the row with 2 dB to spare, so the extra RFIN wiring of the drawn core takes most of the margin. The fix would be the RFIN wiring brought to its budget, or a match that holds gm1 above 1/Rs at the highest Rf. Neither has been tried yet, and the crossing stays open in doc/crossings.md.

The extracted figures are from `make crossings` (`signoff sim crossings/jarnic_crossings.toml ac --corner CORNER --samples 0`). The schematic S11 is from the same command with `--schematic`, and gm1 and Rf are from the schematic's diag bench (`signoff sim crossings/jarnic_crossings.toml diag --schematic --corner CORNER --samples 0`).
