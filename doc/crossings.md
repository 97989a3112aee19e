# Crossings

The five locked corners pair slow transistors with high passives and low supply, and fast transistors with low passives and high supply. The specification's ranges allow every other pairing too, so before the corners count as closed we run each block's shortest bench once at the crossings of those ranges. `make crossings` does this outside CI. It is not a sign-off. It keeps the record below, and any crossing that breaks a row has to become a corner of signoff/jarnic.toml or a listed miss.

Every figure here comes from one `make crossings` in a copy of the tree at commit 0036e08. The commits up to 0cc0079 change documents only, so the figures hold for that state too.

## Corners

The crossings are defined in crossings/jarnic_crossings.toml. That file includes signoff/jarnic.toml, so it takes the locked corners, ss_hot_rlow and every cell, bench and row of the whole IP, and it adds the corners below. It sits outside signoff/ because CI runs every configuration there.

| Corner | Process | Supply | Temperature | Resistors and capacitors | Crossing |
| --- | --- | --- | --- | --- | --- |
| ss_cold | ss | 1.62 V | -40 C | high | slow and cold (locked corner) |
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | slow and cold at high supply |
| ff_hot_1v62 | ff | 1.62 V | 125 C | low | fast and hot at low supply |
| ss_hot_rlow | ss | 1.62 V | 125 C | low | slow transistors, low passives, hot (already a corner of jarnic.toml) |
| ss_cold_rlow | ss | 1.62 V | -40 C | low | slow transistors, low passives, cold |
| ff_cold_rhigh | ff | 1.98 V | -40 C | high | fast transistors, high passives, cold |
| ff_hot_rhigh | ff | 1.98 V | 125 C | high | fast transistors, high passives, hot |
| ff_cold_rhigh_1v62 | ff | 1.62 V | -40 C | high | the same at low supply |
| ff_hot_rhigh_1v62 | ff | 1.62 V | 125 C | high | the same at low supply |
| sf_cold | sf | 1.62 V | -40 C | nominal | skewed, cold at low supply |
| fs_cold | fs | 1.62 V | -40 C | nominal | skewed, cold at low supply |

The run also covers tt, ss_hot, ff_cold and ff_hot, so each table has every corner in one place, and tt is the reference that the detector constant is compared with.

The supply follows the block's worst case. With slow transistors and low resistors the constant-gm bias runs its highest current and overdrives, which costs headroom, so ss with low passives is taken at 1.62 V only. With fast transistors and high resistors the current is lowest and the match and gain suffer, but the headroom is easy, so we could not name one worst supply and both were run. The skewed corners are taken cold at 1.62 V, where the thresholds are highest and the test bus and the logic have the least gate drive.

## How the runs are made

The core and the servo are judged in the whole IP by signoff, at each corner:

```
signoff sim crossings/jarnic_crossings.toml ac --corner CORNER --samples 0 --out build/crossings/ac/CORNER
signoff sim crossings/jarnic_crossings.toml servo --corner CORNER --samples 0 --out build/crossings/servo/CORNER
```

In those runs jarnic_core is the extracted layout (build/extracted/jarnic_core.merged.spice from `make extracted`), and the detector, test bus and control logic are schematics. signoff judges each figure against its row of signoff/jarnic.limits.toml and prints the verdict in build/crossings/BENCH/CORNER.txt.

The unit benches in benches/unit/ are plain ngspice decks with the library corner, temperature and supply written in. They have been run by hand from the project root until now, with those lines changed for each corner. crossings/units.py does the same for every corner of the configuration, writing each deck and its log to build/crossings/unit/BENCH/CORNER/. The library lines it writes are the kit's own sections of libs.tech/combined, with the parameter files of the corner's process, resistors and capacitors. crossings/units.toml lists the figures that each bench must print and the budget each one is held to, and the results are collected in build/crossings/unit/figures.md:

```
python3 crossings/units.py crossings/jarnic_crossings.toml --jobs 2 --out build/crossings/unit
```

Every run goes ahead, and `make crossings` fails if any run gives no figures. A missed row is not a failed run (signoff sim then exits 1 with its figures printed), so it is recorded and the target carries on. The whole target took 22 minutes of wall time on two cores, most of it the detector bench.

## Core

Figures are from the ac bench on the extracted core. The least gain and S11 are taken over 0.3 to 0.96 GHz, with the 0.5 pF pad. The limits are the specification's: gain of at least 14 dB (gain_band and gain_900) and S11 of at most -9 dB (s11_band).

| Crossing | Least gain (dB) | Gain at 900 MHz (dB) | Greatest S11 (dB) | Supply current (mA) | X (V) | RFOUT (V) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 17.84 | 18.05 | -12.22 | 8.97 | 0.906 | 0.505 | met |
| ss_cold | 16.95 | 17.21 | -10.34 | 6.04 | 0.814 | 0.373 | met |
| ss_hot | 16.93 | 17.23 | -9.85 | 9.01 | 0.816 | 0.572 | met |
| ff_cold | 18.06 | 18.20 | -12.99 | 9.38 | 0.992 | 0.452 | met |
| ff_hot | 17.94 | 18.09 | -12.27 | 13.67 | 0.991 | 0.696 | met |
| ss_hot_rlow | 17.55 | 17.77 | -12.01 | 13.40 | 0.805 | 0.547 | met |
| ss_cold_1v98 | 17.56 | 17.82 | -11.06 | 6.41 | 0.990 | 0.398 | met |
| ff_hot_1v62 | 17.11 | 17.27 | -11.35 | 12.95 | 0.803 | 0.641 | met |
| ss_cold_rlow | 17.84 | 18.02 | -13.21 | 8.89 | 0.817 | 0.412 | met |
| ff_cold_rhigh | 17.42 | 17.63 | -10.58 | 6.41 | 0.991 | 0.415 | met |
| ff_hot_rhigh | 16.97 | 17.20 | -9.60 | 9.04 | 0.992 | 0.619 | met |
| ff_cold_rhigh_1v62 | 16.73 | 16.94 | -9.77 | 6.04 | 0.811 | 0.390 | met |
| ff_hot_rhigh_1v62 | 16.36 | 16.60 | -8.91 | 8.63 | 0.804 | 0.590 | missed (S11) |
| sf_cold | 17.42 | 17.61 | -11.45 | 7.11 | 0.815 | 0.395 | met |
| fs_cold | 17.24 | 17.46 | -11.76 | 7.21 | 0.813 | 0.401 | met |

The gain at 900 MHz over every corner and the temperature sweeps of the ac bench runs from 16.60 dB (ff_cold_rhigh_1v62 at 125 C) to 18.26 dB (ff_hot at 27 C). That is a spread of 1.66 dB against the 3 dB limit, so the crossings leave the spread met.

S11 misses at ff_hot_rhigh_1v62 with -8.91 dB at 0.96 GHz. This crossing is open. Nothing saturates there. On the schematic at the same crossing every device keeps at least 0.126 V of saturation margin (M2), and X and RFOUT sit where the servos put them. The miss is the match itself. The constant-gm bias holds gm1 Rf at 8.8 at every corner, so at high resistors and 125 C Rf grows to 449 ohm and gm1 falls to 19.6 mS, below the 1/Rs that the match needs before R_X is counted. ss_hot has the same gm1 and Rf and reads -9.85 dB, and ff_hot_rhigh at 1.98 V reads -9.60 dB, so the fast devices at 1.62 V cost the last 0.7 to 0.9 dB, most likely through a lower R_X at node X. The schematic with the wiring budget reads -11.07 dB at this crossing, so 2.2 dB of it comes with the drawn wiring at RFIN, which is still over its budget (doc/layout.md). The device figures come from `signoff sim crossings/jarnic_crossings.toml diag --schematic --corner CORNER --samples 0` and the schematic S11 from the same command with the ac bench.

## Servo

Figures are from the servo bench on the extracted core. The limit is the specification's phase margin of at least 45 degrees (servo_pm).

| Crossing | Phase margin (deg) | Crossover (kHz) | DC loop gain (dB) | Verdict |
| --- | --- | --- | --- | --- |
| tt | 67.6 | 430 | 55.5 | met |
| ss_cold | 64.1 | 346 | 62.5 | met |
| ss_hot | 66.6 | 325 | 50.2 | met |
| ff_cold | 67.8 | 445 | 52.3 | met |
| ff_hot | 67.9 | 343 | 43.9 | met |
| ss_hot_rlow | 73.2 | 519 | 35.9 | met |
| ss_cold_1v98 | 59.4 | 250 | 57.4 | met |
| ff_hot_1v62 | 73.1 | 504 | 39.8 | met |
| ss_cold_rlow | 67.0 | 524 | 56.5 | met |
| ff_cold_rhigh | 59.8 | 214 | 51.8 | met |
| ff_hot_rhigh | 60.0 | 173 | 44.7 | met |
| ff_cold_rhigh_1v62 | 67.1 | 362 | 58.0 | met |
| ff_hot_rhigh_1v62 | 67.8 | 293 | 46.6 | met |
| sf_cold | 64.1 | 360 | 59.0 | met |
| fs_cold | 68.2 | 492 | 59.3 | met |

## Bias

Figures are from the schematic of jarnic_bias alone (benches/unit/bias_startup.sp and bias_unit.sp). Start-up is held to the startup row (iref within 5 % 20 us after the enable) and to the rule of the startup bench that iref stays below 1 % while EN is low.

| Crossing | iref ratio 20 us after EN | Greatest iref ratio with EN low | Settling to 5 % (us) | iref (uA) | Bias current (uA) | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.99999 | 2.3e-07 | 0.72 | 94.8 | 1180 | met |
| ss_cold | 0.99950 | 4.0e-09 | 0.12 | 64.7 | 808 | met |
| ss_hot | 0.99999 | 1.3e-05 | 1.23 | 94.9 | 1180 | met |
| ff_cold | 0.99952 | 3.3e-09 | 0.03 | 99.6 | 1240 | met |
| ff_hot | 0.99997 | 2.3e-04 | 1.00 | 141.4 | 1759 | met |
| ss_hot_rlow | 1.00000 | 8.4e-06 | 1.29 | 142.2 | 1759 | met |
| ss_cold_1v98 | 0.99971 | 4.0e-09 | 0.77 | 68.3 | 853 | met |
| ff_hot_1v62 | 0.99999 | 2.4e-04 | 1.36 | 135.6 | 1682 | met |
| ss_cold_rlow | 0.99994 | 2.7e-09 | 0.71 | 95.1 | 1183 | met |
| ff_cold_rhigh | 0.99979 | 4.8e-09 | 0.72 | 68.1 | 850 | met |
| ff_hot_rhigh | 1.00000 | 3.4e-04 | 0.65 | 93.4 | 1164 | met |
| ff_cold_rhigh_1v62 | 0.99977 | 4.8e-09 | 0.62 | 64.8 | 808 | met |
| ff_hot_rhigh_1v62 | 0.99997 | 3.6e-04 | 1.34 | 90.0 | 1120 | met |
| sf_cold | 0.99994 | 2.2e-08 | 0.76 | 76.2 | 950 | met |
| fs_cold | 0.99996 | 6.5e-10 | 0.37 | 77.4 | 963 | met |

The operating point is held to these budgets: VREP within 15 mV of the M1 gate bias (the vrep_on_test row), M1 saturated, the start-up branch off once the loop runs (below 1 uA), at most 1 uA with EN low, and every gate in its dead state with EN low (NMOS gates within 0.1 V of VSS, PMOS gates within 0.1 V of VDD).

| Crossing | VREP less VB1 (mV) | gm1 Rf | M1 VDS over Vdsat | Start-up current (nA) | Current with EN low (uA) | VB1 with EN low (V) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -0.51 | 8.88 | 3.25 | 0.019 | 0.00042 | 1.2e-07 | met |
| ss_cold | 0.35 | 8.44 | 3.60 | 3.2e-07 | 2.2e-05 | 1.6e-09 | met |
| ss_hot | 0.30 | 8.38 | 2.43 | 0.031 | 0.024 | 1.1e-05 | met |
| ff_cold | -1.23 | 9.08 | 4.22 | 0.16 | 3.7e-05 | 3.2e-09 | met |
| ff_hot | -1.39 | 9.12 | 3.00 | 8.1 | 0.59 | 1.9e-04 | met |
| ss_hot_rlow | 0.36 | 7.92 | 1.87 | 0.021 | 0.024 | 1.1e-05 | met |
| ss_cold_1v98 | 0.30 | 8.81 | 3.96 | 0.033 | 2.8e-05 | 1.7e-09 | met |
| ff_hot_1v62 | -1.43 | 8.70 | 2.20 | 0.17 | 0.57 | 2.2e-04 | met |
| ss_cold_rlow | 0.44 | 8.00 | 3.05 | 1.1e-07 | 2.2e-05 | 1.6e-09 | met |
| ff_cold_rhigh | -1.31 | 9.67 | 4.63 | 0.4 | 3.7e-05 | 3.2e-09 | met |
| ff_hot_rhigh | -1.46 | 9.16 | 3.40 | 25 | 0.59 | 1.9e-04 | met |
| ff_cold_rhigh_1v62 | -1.32 | 9.20 | 4.23 | 1.9e-05 | 3.1e-05 | 3.3e-09 | met |
| ff_hot_rhigh_1v62 | -1.48 | 8.80 | 2.80 | 0.3 | 0.57 | 2.2e-04 | met |
| sf_cold | -1.98 | 8.82 | 3.67 | 2e-07 | 2.2e-05 | 1.4e-09 | met |
| fs_cold | 1.08 | 8.20 | 3.31 | 7.8e-06 | 9.7e-05 | 2.1e-08 | met |

Every bias figure holds at every crossing. The bias block draws 0.8 to 1.8 mA, above the 0.5 mA that the budget gives the bias and servo at typical, and it does so at tt too (1.18 mA), so this is not a crossing effect.

Note that the M2 in bias_unit.sp is still a plain nfet_01v8 of 560 um, while the M2 of the LNA is an nfet_01v8_lvt of 840 um. The M2 figures of that bench are therefore not judged here.

## Detector

Figures are from the schematic of jarnic_det with its test bus (benches/unit/det_unit.sp). IDET comes from an ideal 10 uA source in this bench, so the figures show the detector alone, without the bias moving with it. The test-mode budget gives the detector constant a share of 1.0 dB (k within 1.26 times its typical value) and the square law a share of 0.2 dB from -40 to -30 dBm. Both shares belong to the testmode row, which is taken at 27 C.

| Crossing | k at 25 mV (1/V) | k against tt (dB) | Square-law error (dB) | DUM less DET at 25 mV (mV) | DET level (V) | Loaded settling (us) | Against the 27 C shares |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 15.70 | +0.00 | -0.112 | 9.72 | 1.196 | 4.64 | met |
| ss_cold | 22.12 | +1.49 | -0.144 | 13.67 | 0.983 | 4.67 | k outside the share |
| ss_hot | 13.28 | -0.73 | -0.109 | 8.23 | 0.921 | 4.72 | met |
| ff_cold | 18.07 | +0.61 | -0.129 | 11.19 | 1.455 | 4.44 | met |
| ff_hot | 10.99 | -1.55 | -0.089 | 6.81 | 1.408 | 4.37 | k outside the share |
| ss_hot_rlow | 9.78 | -2.05 | -0.089 | 6.07 | 1.089 | 4.32 | k outside the share |
| ss_cold_1v98 | 22.65 | +1.59 | -0.140 | 14.00 | 1.316 | 4.76 | k outside the share |
| ff_hot_1v62 | 10.77 | -1.64 | -0.094 | 6.68 | 1.068 | 4.37 | k outside the share |
| ss_cold_rlow | 16.19 | +0.13 | -0.111 | 10.02 | 1.136 | 4.26 | met |
| ff_cold_rhigh | 24.66 | +1.96 | -0.148 | 15.25 | 1.290 | 4.79 | k outside the share |
| ff_hot_rhigh | 14.97 | -0.21 | -0.106 | 9.28 | 1.227 | 4.76 | met |
| ff_cold_rhigh_1v62 | 24.12 | +1.86 | -0.161 | 14.92 | 0.959 | 4.75 | k outside the share |
| ff_hot_rhigh_1v62 | 14.59 | -0.32 | -0.117 | 9.04 | 0.895 | 4.75 | met |
| sf_cold | 20.19 | +1.09 | -0.142 | 12.49 | 1.044 | 4.52 | k outside the share |
| fs_cold | 20.03 | +1.06 | -0.128 | 12.39 | 1.048 | 4.64 | k outside the share |

The square law holds everywhere. The constant moves by up to 2.05 dB at the hot and cold crossings, which is outside the 1.0 dB share. This breaks no row, because the test mode is specified at 27 C only, and the corners at 27 C are covered by the testmode bench itself. It does mean that a one-point calibration at typical would not hold if the test were run hot or cold.

## Test bus

Figures are from the schematic of jarnic_tbus (benches/unit/tbus_unit.sp), swept from 0.4 to 1.5 V into the tester's 1 Mohm and 10.5 pF. The reading share of the test-mode budget is 0.2 dB of gain, which allows a bus error of 4.5 % in DUM less DET.

| Crossing | Greatest error into 1 Mohm (%) | Greatest resistance (ohm) | TEST in normal mode (mV) | TEST in power-down (mV) | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt | 0.051 | 507 | 0.005 | 0.005 | met |
| ss_cold | 0.318 | 3187 | 0.005 | 0.005 | met |
| ss_hot | 0.083 | 834 | 0.039 | 0.039 | met |
| ff_cold | 0.028 | 277 | 0.006 | 0.006 | met |
| ff_hot | 0.038 | 382 | 0.211 | 0.208 | met |
| ss_hot_rlow | 0.083 | 834 | 0.039 | 0.039 | met |
| ss_cold_1v98 | 0.050 | 503 | 0.006 | 0.006 | met |
| ff_hot_1v62 | 0.056 | 562 | 0.193 | 0.189 | met |
| ss_cold_rlow | 0.318 | 3187 | 0.005 | 0.005 | met |
| ff_cold_rhigh | 0.028 | 277 | 0.006 | 0.006 | met |
| ff_hot_rhigh | 0.038 | 382 | 0.211 | 0.208 | met |
| ff_cold_rhigh_1v62 | 0.064 | 636 | 0.005 | 0.005 | met |
| ff_hot_rhigh_1v62 | 0.056 | 562 | 0.193 | 0.189 | met |
| sf_cold | 0.188 | 1888 | 0.005 | 0.005 | met |
| fs_cold | 0.085 | 852 | 0.005 | 0.005 | met |

The bus meets its share everywhere. Its greatest resistance is 3.2 kohm at ss_cold and ss_cold_rlow, where the error is 0.32 %.

## Control decode

Figures are from jarnic_ctrl in kit standard cells (benches/unit/ctrl_unit.sp). Every output must sit within 10 % of its rail in each PD and TSEL state, including power-down with both TSEL pins at mid-rail.

| Crossing | Outputs off their rail | Current, normal mode (uA) | Current, PD with TSEL at mid-rail (uA) | Verdict |
| --- | --- | --- | --- | --- |
| tt | 0 | 3.3e-05 | 7.46 | met |
| ss_cold | 0 | 2.4e-05 | 0.00412 | met |
| ss_hot | 0 | 0.00011 | 2.51 | met |
| ff_cold | 0 | 5.3e-05 | 36.5 | met |
| ff_hot | 0 | 0.0053 | 74.4 | met |
| ss_hot_rlow | 0 | 0.00011 | 2.51 | met |
| ss_cold_1v98 | 0 | 4.2e-05 | 4.47 | met |
| ff_hot_1v62 | 0 | 0.0033 | 21.4 | met |
| ss_cold_rlow | 0 | 2.4e-05 | 0.00412 | met |
| ff_cold_rhigh | 0 | 5.3e-05 | 36.5 | met |
| ff_hot_rhigh | 0 | 0.0053 | 74.4 | met |
| ff_cold_rhigh_1v62 | 0 | 2.6e-05 | 0.32 | met |
| ff_hot_rhigh_1v62 | 0 | 0.0033 | 21.4 | met |
| sf_cold | 0 | 2.5e-05 | 0.00303 | met |
| fs_cold | 0 | 2.5e-05 | 0.232 | met |

The decode holds at every crossing. With PD high and TSEL at mid-rail the input gates draw up to 74 uA at ff and 1.98 V. This is a floating-pin case with no row, and it goes away when the pins are driven to a rail.

## Open

| Crossing | Row | Figure | Limit | State |
| --- | --- | --- | --- | --- |
| ff_hot_rhigh_1v62 | s11_band | -8.91 dB, extracted | -9 dB or less | open, not yet a corner of signoff/jarnic.toml |
| every hot and cold crossing | detector constant share of the testmode budget | up to 2.05 dB from tt, schematic | 1.0 dB at 27 C | no row away from 27 C, listed |

benches/unit/bias_unit.sp and bias_startup.sp instantiate jarnic_bias with 13 nodes, while the cell has had 16 ports since pbias, core_gate and core_b_source were named at the level of jarnic_core. ngspice refuses both decks as they stand. crossings/units.py ties the three missing ports to nets named xbias.pbias, xbias.core_gate and xbias.core_b_source, which are the names the decks probe, and prints a note for each deck it changes this way. The benches themselves still need the three nodes.
