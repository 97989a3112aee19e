# Device figures of the schematic

These figures come from benches/diag.sp, which probes devices by name and so runs on the schematic only. `make diagnostics` runs it at every corner and in 20 fixed-seed mismatch samples at tt (`signoff sim signoff/jarnic.toml diag --schematic`), with the wiring budget of doc/layout.md. The table is from that run on this machine, for the sizes of this release.

## Saturation margins

VDS minus Vdsat of each device in the signal path, in volts. The specification's check asks for 50 mV or more everywhere.

| Corner | ML | M1 | M1C | M2 | M2C | M3 | MB | Least |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.54 | 0.26 | 0.39 | 0.11 | 0.18 | 1.13 | 0.69 | 0.11 |
| ss_cold | 0.53 | 0.18 | 0.44 | 0.07 | 0.14 | 1.13 | 0.83 | 0.07 |
| ss_hot | 0.39 | 0.20 | 0.28 | 0.11 | 0.18 | 0.80 | 0.34 | 0.11 |
| ff_cold | 0.67 | 0.28 | 0.53 | 0.11 | 0.18 | 1.41 | 0.98 | 0.11 |
| ff_hot | 0.51 | 0.35 | 0.29 | 0.17 | 0.22 | 1.02 | 0.42 | 0.17 |
| ss_hot_rlow | 0.31 | 0.14 | 0.27 | 0.12 | 0.11 | 0.78 | 0.25 | 0.11 |
| tt, 20 samples | 0.49 to 0.58 | 0.25 to 0.28 | 0.34 to 0.43 | 0.10 to 0.12 | 0.12 to 0.21 | 1.11 to 1.19 | 0.65 to 0.75 | 0.10 |

The least margin is M2's at ss_cold, 73 mV. The RFOUT servo's output has the least room at ss_hot_rlow, where VB3 sits 79 mV under VDD (150 mV at ss_hot, 400 mV or more elsewhere).

## Cancellation and the noise formula

| Corner | gm1 | gm2 | gm3 | gm2/gm3 | 1 + Rf/Rs | M3 overdrive | gamma at M2's bias | F from the formula |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.3 mS | 94.3 mS | 10.8 mS | 8.74 | 8.88 | 0.22 V | 1.74 | 1.86 dB |
| ss_cold | 20.2 mS | 81.0 mS | 10.4 mS | 7.83 | 9.91 | 0.15 V | 1.57 | 1.62 dB |
| ss_hot | 19.8 mS | 76.2 mS | 9.2 mS | 8.31 | 9.91 | 0.33 V | 1.90 | 1.98 dB |
| ff_cold | 27.5 mS | 113.2 mS | 11.8 mS | 9.60 | 7.80 | 0.15 V | 1.56 | 1.86 dB |
| ff_hot | 26.0 mS | 107.1 mS | 11.0 mS | 9.70 | 7.80 | 0.38 V | 1.88 | 2.17 dB |
| ss_hot_rlow | 23.4 mS | 103.3 mS | 10.0 mS | 10.28 | 7.75 | 0.42 V | 1.97 | 2.38 dB |

In 20 samples at tt, gm2/gm3 runs from 8.29 to 9.17 (sigma 0.27) against 1 + Rf/Rs of 8.64 to 9.04. gamma is measured on one M2 finger beside the IP, at M2's gate and drain voltages and the same temperature, and the formula 1 + Rs/Rf + gamma/(gm3 Rf) takes it at each corner. The formula leaves out the load, M3, the bleed, the bias resistors and the phase of the cancellation at 900 MHz, so the noise bench lies 1.3 dB above it at tt (3.17 dB against 1.86 dB).

gm2/gm3 misses 1 + Rf/Rs by up to a quarter at the process corners, because Rf follows the resistor corner while the gm ratio follows the transistors. The net-level residual of the noise bench (RFOUT over X for a current injected at X) stays between 0.27 and 0.37 over the corners, so the miss costs little noise.
