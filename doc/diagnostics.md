# Device figures of the schematic

These figures come from benches/diag.sp, which probes devices by name and so runs on the schematic only. `make diagnostics` runs it at every corner and in 20 fixed-seed mismatch samples at tt (`signoff sim signoff/jarnic.toml diag --schematic`), with the wiring budget of doc/layout.md. The table is from that run on this machine, for the sizes of this release.

## Saturation margins

VDS minus Vdsat of each device in the signal path, in volts. The specification's check asks for 50 mV or more everywhere.

| Corner | ML | M1 | M1C | M2 | M2C | M3 | MB | Least |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.52 | 0.26 | 0.39 | 0.11 | 0.17 | 1.14 | 0.59 | 0.11 |
| ss_cold | 0.52 | 0.18 | 0.44 | 0.07 | 0.14 | 1.14 | 0.76 | 0.07 |
| ss_hot | 0.37 | 0.20 | 0.28 | 0.11 | 0.17 | 0.80 | 0.22 | 0.11 |
| ff_cold | 0.65 | 0.28 | 0.53 | 0.11 | 0.17 | 1.42 | 0.88 | 0.11 |
| ff_hot | 0.49 | 0.35 | 0.30 | 0.16 | 0.21 | 1.04 | 0.28 | 0.16 |
| ss_hot_rlow | 0.29 | 0.15 | 0.28 | 0.11 | 0.11 | 0.77 | 0.14 | 0.11 |
| tt, 20 samples | 0.47 to 0.59 | 0.25 to 0.27 | 0.34 to 0.42 | 0.09 to 0.12 | 0.13 to 0.21 | 1.11 to 1.20 | 0.53 to 0.63 | 0.09 |

The least margin is M2's at ss_cold, 71 mV. The RFOUT servo's output has the least room at ss_hot_rlow, where VB3 sits 82 mV under VDD (167 mV at ss_hot, 410 mV or more elsewhere).

## Cancellation and the noise formula

| Corner | gm1 | gm2 | gm3 | gm2/gm3 | 1 + Rf/Rs | M3 overdrive | gamma at M2's bias | F from the formula |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 23.3 mS | 108.1 mS | 12.9 mS | 8.38 | 8.88 | 0.20 V | 1.76 | 1.68 dB |
| ss_cold | 20.2 mS | 93.1 mS | 12.4 mS | 7.53 | 9.91 | 0.13 V | 1.60 | 1.47 dB |
| ss_hot | 19.8 mS | 87.6 mS | 11.3 mS | 7.77 | 9.91 | 0.31 V | 1.94 | 1.75 dB |
| ff_cold | 27.5 mS | 129.4 mS | 13.7 mS | 9.48 | 7.80 | 0.13 V | 1.57 | 1.72 dB |
| ff_hot | 26.0 mS | 122.3 mS | 13.5 mS | 9.07 | 7.80 | 0.34 V | 1.89 | 1.93 dB |
| ss_hot_rlow | 23.4 mS | 116.9 mS | 12.8 mS | 9.12 | 7.75 | 0.41 V | 1.98 | 2.06 dB |

In 20 samples at tt, gm2/gm3 runs from 7.81 to 9.05 (sigma 0.39) against 1 + Rf/Rs of 8.64 to 9.04. gamma is measured on one M2 finger beside the IP, at M2's gate and drain voltages and the same temperature, and the formula 1 + Rs/Rf + gamma/(gm3 Rf) takes it at each corner. The formula leaves out the load, M3, the bleed, the bias resistors and the phase of the cancellation at 900 MHz, so the noise bench lies 1.4 dB above it at tt (3.12 dB on the extracted core in the CI run of the README (commit 2d4cd9f), against 1.68 dB from the formula on the schematic).

The column 1 + Rf/Rs, and the formula with it, take Rf from the resistance that ngspice gives the instance, which leaves out the kit's temperature coefficient, so the same figure stands at -40 and 125 C. With the coefficient, RF alone at each corner's temperature (the kit's library, one .op) gives 1 + Rf/Rs of 8.88 at tt, 9.72 at ss_cold, 10.29 at ss_hot, 7.65 at ff_cold, and 8.08 at ff_hot and ss_hot_rlow (doc/values.md). At 125 C the table's Rf is about 4 % low, so the formula reads F a little high there, and a little low at -40 C.

gm2/gm3 misses 1 + Rf/Rs by up to a quarter at the process corners, because Rf follows the resistor corner while the gm ratio follows the transistors. The two do not track, although M2 and M3 share a device type and a row, and nothing in the bias makes them. The net-level residual of the noise bench (RFOUT over X for a current injected at X) stays between 0.28 and 0.38 over the corners (extracted core, the same CI run), so the miss costs little noise.
