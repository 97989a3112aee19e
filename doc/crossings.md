# Crossings

The five locked corners pair slow transistors with high passives and low supply, and fast transistors with low passives and high supply. The specification's ranges allow every other pairing too, so before the corners count as closed we run each block's shortest bench once at the crossings of those ranges. `make crossings` does this outside CI. It is not a sign-off. It keeps the record below, and any crossing that breaks a row has to become a corner of signoff/jarnic.toml or a listed miss.

Every figure here, except those of the intercept section, comes from one `make crossings CROSSING_JOBS=2` in the tree of commit a86f119 on this machine, with two cores given to it. The ac, noise and servo benches run the whole IP with jarnic_core extracted and the detector, test bus and control logic as schematics. The unit benches run the schematic of one block alone.

Against the previous record (`make crossings CROSSING_JOBS=4` in the tree of 37957da) the noise figures are new, because the noise bench joined the target. Every figure of the core, the servo, the bias, the detector and the test bus reads the same to the printed digit. The control decode's currents changed, because its unit bench now simulates the netlist that Yosys synthesises from rtl/jarnic_ctrl.sv in place of the hand-written one.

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

The core, its noise and the servo are judged in the whole IP by signoff, at each corner:

```
signoff sim crossings/jarnic_crossings.toml ac --corner CORNER --samples 0 -j 2 --out build/crossings/ac/CORNER
signoff sim crossings/jarnic_crossings.toml noise --corner CORNER --samples 0 -j 2 --out build/crossings/noise/CORNER
signoff sim crossings/jarnic_crossings.toml servo --corner CORNER --samples 0 -j 2 --out build/crossings/servo/CORNER
```

The `-j` is CROSSING_JOBS, so the target never runs more simulations at once than it was given cores. Mismatch rows are left out (`--samples 0`).

In those runs jarnic_core is the extracted layout (build/extracted/jarnic_core.merged.spice from `make extracted`), and the detector, test bus and control logic are schematics. signoff judges each figure against its row of signoff/jarnic.limits.toml and prints the verdict in build/crossings/BENCH/CORNER.txt.

The unit benches in benches/unit/ are plain ngspice decks with the library corner, temperature and supply written in. They have been run by hand from the project root until now, with those lines changed for each corner. crossings/units.py does the same for every corner of the configuration, writing each deck and its log to build/crossings/unit/BENCH/CORNER/. The library lines it writes are the kit's own sections of libs.tech/combined, with the parameter files of the corner's process, resistors and capacitors. crossings/units.toml lists the figures that each bench must print and the budget each one is held to, and the results are collected in build/crossings/unit/figures.md:

```
python3 crossings/units.py crossings/jarnic_crossings.toml --jobs 2 --out build/crossings/unit
```

Every run goes ahead, and `make crossings` fails if any run gives no figures. A missed row is not a failed run (signoff sim then exits 1 with its figures printed), so it is recorded and the target carries on. The whole target took 26 minutes of wall time on two cores (21:13 to 21:40 by the clock of this machine), including the layout and extraction that it rebuilds first. The 45 runs of signoff sim (ac, noise and servo at fifteen corners) took 13 minutes, about 17 s each, and the unit benches 13.5 minutes, most of it the detector bench.

## Core

Figures are from the ac bench on the extracted core. The least gain and S11 are taken over 0.3 to 0.96 GHz, with the 0.5 pF pad. The limits are the specification's: gain of at least 14 dB (gain_band and gain_900) and S11 of at most -9 dB (s11_band).

| Crossing | Least gain (dB) | Gain at 900 MHz (dB) | Greatest S11 (dB) | Supply current (mA) | X (V) | RFOUT (V) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 17.95 | 18.12 | -11.70 | 10.18 | 0.907 | 0.506 | met |
| ss_cold | 17.20 | 17.42 | -10.23 | 6.85 | 0.814 | 0.374 | met |
| ss_hot | 17.12 | 17.36 | -9.75 | 10.22 | 0.819 | 0.582 | met |
| ff_cold | 18.11 | 18.22 | -12.23 | 10.64 | 0.994 | 0.452 | met |
| ff_hot | 17.78 | 17.91 | -11.55 | 15.51 | 0.996 | 0.697 | met |
| ss_hot_rlow | 17.32 | 17.50 | -11.34 | 15.21 | 0.813 | 0.559 | met |
| ss_cold_1v98 | 17.86 | 18.07 | -10.90 | 7.27 | 0.991 | 0.398 | met |
| ff_hot_1v62 | 16.54 | 16.67 | -10.78 | 14.71 | 0.809 | 0.651 | met |
| ss_cold_rlow | 17.81 | 17.96 | -12.49 | 10.08 | 0.818 | 0.413 | met |
| ff_cold_rhigh | 17.73 | 17.92 | -10.31 | 7.27 | 0.993 | 0.416 | met |
| ff_hot_rhigh | 17.16 | 17.36 | -9.39 | 10.26 | 0.998 | 0.620 | met |
| ff_cold_rhigh_1v62 | 16.98 | 17.16 | -9.55 | 6.85 | 0.812 | 0.390 | met |
| ff_hot_rhigh_1v62 | 16.45 | 16.65 | -8.74 | 9.80 | 0.808 | 0.591 | missed (S11) |
| sf_cold | 17.50 | 17.65 | -11.03 | 8.07 | 0.815 | 0.395 | met |
| fs_cold | 17.41 | 17.59 | -11.34 | 8.19 | 0.814 | 0.401 | met |

The gain at 900 MHz over every corner and the temperature sweeps of the ac bench runs from 16.65 dB (ff_cold_rhigh_1v62 at 125 C) to 18.22 dB (ff_hot at -40 C). That is a spread of 1.57 dB against the 3 dB limit, so the crossings leave the spread met.

S11 misses at ff_hot_rhigh_1v62 with -8.74 dB at 0.96 GHz. This crossing is open. Nothing saturates there. The constant-gm bias holds gm1 Rf near 8.8 at every corner, so at high resistors and 125 C Rf grows to 449 ohm and gm1 falls to 19.6 mS, below the 1/Rs that the match needs. On top of that, the gain from RFIN to X rolls off across the band through the capacitance at X, and the input conductance falls with it. ss_hot reads -9.75 dB and ff_hot_rhigh at 1.98 V -9.39 dB, so the fast devices at 1.62 V cost the last 0.6 to 1.0 dB. The schematic with the wiring budget reads -9.40 dB here, so the drawn wiring at RFIN, G2 and X, still over its budget, takes 0.7 dB. Five attempts on the load, the cascode and C3 are recorded in doc/failures/22-crossing-match.md. One of them (a load of half the width) met the crossing at -9.04 dB extracted, but left X at 0.27 V at ss_hot_rlow, where the load could no longer carry M1's current. The schematic figures come from `signoff sim crossings/jarnic_crossings.toml ac --schematic --corner CORNER --samples 0` with the wiring budget of benches/wires.sp included, and gm1 and Rf from the diag bench on the schematic.

## Noise

Figures are from the noise bench on the extracted core at 900 MHz, with the source's noise taken at 290 K. nf_x_900_db is the noise figure at node X, the matching stage without the auxiliary path. cancel_residual is RFOUT over X for a current injected at X, the part of the matching stage's noise that the auxiliary path leaves. The limit is the specification's NF of at most 4.5 dB (nf_900).

| Crossing | NF at 900 MHz (dB) | NF at X (dB) | Cancellation residual | Margin to 4.5 dB | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt | 3.12 | 8.48 | 0.338 | 1.38 | met |
| ss_cold | 2.83 | 8.00 | 0.383 | 1.67 | met |
| ss_hot | 4.33 | 10.04 | 0.375 | 0.17 | met |
| ff_cold | 2.34 | 7.34 | 0.284 | 2.16 | met |
| ff_hot | 3.71 | 9.36 | 0.292 | 0.79 | met |
| ss_hot_rlow | 3.88 | 9.89 | 0.281 | 0.62 | met |
| ss_cold_1v98 | 2.66 | 7.81 | 0.362 | 1.84 | met |
| ff_hot_1v62 | 3.80 | 9.70 | 0.278 | 0.70 | met |
| ss_cold_rlow | 2.46 | 7.66 | 0.305 | 2.04 | met |
| ff_cold_rhigh | 2.56 | 7.72 | 0.337 | 1.94 | met |
| ff_hot_rhigh | 4.25 | 9.87 | 0.384 | 0.25 | met |
| ff_cold_rhigh_1v62 | 2.74 | 7.94 | 0.367 | 1.76 | met |
| ff_hot_rhigh_1v62 | 4.41 | 10.16 | 0.390 | 0.09 | met |
| sf_cold | 2.63 | 7.81 | 0.353 | 1.87 | met |
| fs_cold | 2.56 | 7.77 | 0.336 | 1.94 | met |

Every crossing meets the limit. The worst is ff_hot_rhigh_1v62 (ff, 1.62 V, 125 C, high resistors and capacitors) at 4.41 dB, 0.09 dB under the limit and 0.08 dB worse than ss_hot, which had been the least margin of the release. ff_hot_rhigh at 1.98 V reads 4.25 dB. The three worst are the hot corners with high resistors, for three reasons that add. The constant-gm bias lowers every transconductance as the resistors rise, the devices' noise grows with temperature, and gm2/gm3 falls short of 1 + Rf/Rs, because the ratio follows the transistors while Rf follows the resistors. The residual is highest wherever the resistors are high (0.337 to 0.390, against 0.278 to 0.305 with low resistors), and at the cold corners the lower device noise makes up for it. At 1.62 V the fast crossing also has the least gain of any corner (16.65 dB at 900 MHz), so the noise of M3, the bleed and the servos counts for more at the input.

Mismatch was run at the two hot high-resistor crossings outside the target, with the noise bench in 20 fixed-seed samples (`signoff sim crossings/jarnic_crossings.toml noise --corner C --samples 20 -j 2`, extracted core, tree of a86f119). The default draw gives a worst sample of 4.49 dB at ff_hot_rhigh_1v62 (sample 19, 4.30 to 4.49 dB over the samples) and 4.32 dB at ff_hot_rhigh, where ss_hot reads 4.39 dB in the same draw, as in the CI run of 9952df9. A second draw (`--seed 1`) at ff_hot_rhigh_1v62 gives 4.50 dB to the second decimal (4.4986 dB, sample 10010), met by 0.0014 dB. The cancellation residual stays at or under 0.41 in every sample there, against the 0.45 of cancel_mismatch. So the noise rows hold at both crossings in samples too, but they have no margin left at ff_hot_rhigh_1v62, and any change that costs noise must be run there. The other crossings were not run in samples.

The bench prints the temperature that the source's own noise stands for (source_temp_k), and it reads the corner's temperature at every crossing (233.15, 300.15 and 398.15 K). The bench subtracts that contribution and puts back the one of 290 K, so the figures are referred to 290 K as the definition asks.

## Servo

Figures are from the servo bench on the extracted core. The limit is the specification's phase margin of at least 45 degrees (servo_pm).

| Crossing | Phase margin (deg) | Crossover (kHz) | DC loop gain (dB) | Verdict |
| --- | --- | --- | --- | --- |
| tt | 68.4 | 414 | 53.1 | met |
| ss_cold | 64.8 | 332 | 59.8 | met |
| ss_hot | 67.4 | 313 | 48.7 | met |
| ff_cold | 68.7 | 431 | 50.2 | met |
| ff_hot | 69.1 | 332 | 42.3 | met |
| ss_hot_rlow | 73.5 | 501 | 36.4 | met |
| ss_cold_1v98 | 60.3 | 242 | 54.1 | met |
| ff_hot_1v62 | 73.7 | 488 | 40.4 | met |
| ss_cold_rlow | 67.8 | 499 | 54.6 | met |
| ff_cold_rhigh | 61.1 | 208 | 49.6 | met |
| ff_hot_rhigh | 61.6 | 168 | 42.9 | met |
| ff_cold_rhigh_1v62 | 67.8 | 350 | 56.5 | met |
| ff_hot_rhigh_1v62 | 68.8 | 285 | 45.6 | met |
| sf_cold | 65.0 | 345 | 57.0 | met |
| fs_cold | 68.9 | 473 | 57.2 | met |

## Bias

Figures are from the schematic of jarnic_bias alone (benches/unit/bias_startup.sp and bias_unit.sp). Start-up is held to the startup row (iref within 5 % 20 us after the enable) and to the rule of the startup bench that iref stays below 1 % while EN is low.

| Crossing | iref ratio 20 us after EN | Greatest iref ratio with EN low | Settling to 5 % (us) | iref (uA) | Bias current (uA) | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.99997 | 2.3e-07 | 0.83 | 94.8 | 1272 | met |
| ss_cold | 0.99993 | 4e-09 | 0.27 | 64.7 | 870 | met |
| ss_hot | 0.99998 | 1.3e-05 | 1.36 | 94.9 | 1270 | met |
| ff_cold | 0.99981 | 3.3e-09 | 0.06 | 99.6 | 1337 | met |
| ff_hot | 0.99998 | 0.00023 | 1.09 | 141.4 | 1897 | met |
| ss_hot_rlow | 0.99999 | 8.4e-06 | 1.40 | 142.2 | 1889 | met |
| ss_cold_1v98 | 0.99999 | 4e-09 | 0.80 | 68.3 | 919 | met |
| ff_hot_1v62 | 0.99999 | 0.00024 | 1.47 | 135.6 | 1811 | met |
| ss_cold_rlow | 0.99986 | 2.7e-09 | 0.82 | 95.1 | 1272 | met |
| ff_cold_rhigh | 0.99962 | 4.8e-09 | 0.74 | 68.1 | 917 | met |
| ff_hot_rhigh | 0.99995 | 0.00034 | 0.75 | 93.4 | 1256 | met |
| ff_cold_rhigh_1v62 | 0.99976 | 4.8e-09 | 0.71 | 64.8 | 871 | met |
| ff_hot_rhigh_1v62 | 0.99999 | 0.00036 | 1.48 | 90.0 | 1208 | met |
| sf_cold | 0.99960 | 2.2e-08 | 0.94 | 76.2 | 1022 | met |
| fs_cold | 0.99989 | 6.5e-10 | 0.56 | 77.4 | 1038 | met |

The operating point is held to these budgets: VREP within 15 mV of the M1 gate bias (the vrep_on_test row), M1 saturated, the start-up branch off once the loop runs (below 1 uA), at most 1 uA with EN low, and every gate in its dead state with EN low (NMOS gates within 0.1 V of VSS, PMOS gates within 0.1 V of VDD).

| Crossing | VREP less VB1 (mV) | gm1 Rf | M1 VDS over Vdsat | Start-up current (nA) | Current with EN low (uA) | VB1 with EN low (V) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -0.51 | 8.88 | 3.25 | 0.019 | 0.00045 | 1.2e-07 | met |
| ss_cold | 0.35 | 8.44 | 3.60 | 3.2e-07 | 2.2e-05 | 1.6e-09 | met |
| ss_hot | 0.30 | 8.38 | 2.43 | 0.031 | 0.025 | 1.1e-05 | met |
| ff_cold | -1.23 | 9.08 | 4.22 | 0.16 | 3.8e-05 | 3.2e-09 | met |
| ff_hot | -1.39 | 9.12 | 3.00 | 8.1 | 0.63 | 0.00019 | met |
| ss_hot_rlow | 0.36 | 7.92 | 1.87 | 0.021 | 0.025 | 1.1e-05 | met |
| ss_cold_1v98 | 0.30 | 8.81 | 3.96 | 0.033 | 2.8e-05 | 1.7e-09 | met |
| ff_hot_1v62 | -1.43 | 8.70 | 2.20 | 0.17 | 0.61 | 0.00022 | met |
| ss_cold_rlow | 0.44 | 8.00 | 3.05 | 1.1e-07 | 2.2e-05 | 1.6e-09 | met |
| ff_cold_rhigh | -1.31 | 9.67 | 4.63 | 0.4 | 3.8e-05 | 3.2e-09 | met |
| ff_hot_rhigh | -1.46 | 9.16 | 3.40 | 25 | 0.63 | 0.00019 | met |
| ff_cold_rhigh_1v62 | -1.32 | 9.20 | 4.23 | 1.9e-05 | 3.2e-05 | 3.3e-09 | met |
| ff_hot_rhigh_1v62 | -1.48 | 8.80 | 2.80 | 0.3 | 0.61 | 0.00022 | met |
| sf_cold | -1.98 | 8.82 | 3.67 | 2e-07 | 2.2e-05 | 1.4e-09 | met |
| fs_cold | 1.08 | 8.20 | 3.31 | 7.8e-06 | 0.0001 | 2.1e-08 | met |

Every bias figure holds at every crossing. The tables above are from the tree of a86f119, whose replicas (VB2 on 16 of M2's fingers, VB1 on 4 of M1's) made the bias block draw 0.87 to 1.90 mA, 1.27 mA at tt.

Commit 2d7d3f9 cut the replicas to the same current density on fewer fingers (VB2 on 6 fingers, VB1 and VREP on 2 each) and halved leg A of the beta multiplier (doc/failures/61-bias-budget.md). The unit benches were run again at every crossing with `python3 crossings/units.py crossings/jarnic_crossings.toml --benches bias_unit bias_startup` on that tree (schematic of jarnic_bias alone), and every budget of both benches still holds. At the six corners of signoff/jarnic.toml, VB1 and VREF move by 1.2 mV at most and not at all at tt. Over the crossings, gm1 Rf moves by 0.12 at most (sf_cold, 8.82 to 8.70, and fs_cold, 8.20 to 8.32) and M1's VDS over Vdsat by 0.03 at most. VREP less VB1 now reads -0.38 to -0.58 mV at every crossing, against -1.98 to 1.08 mV before, because VREP and VB1 come from replicas of the same two fingers and differ only by the tester's load. The bias current falls by 44 %:

| Crossing | Bias current before (uA) | Bias current after (uA) | VREP less VB1 after (mV) | iref ratio 20 us after EN | Settling to 5 % (us) |
| --- | --- | --- | --- | --- | --- |
| tt | 1272 | 717 | -0.51 | 0.99999 | 0.03 |
| ss_cold | 870 | 492 | -0.51 | 0.99994 | 0.40 |
| ss_hot | 1270 | 715 | -0.58 | 0.99996 | 0.60 |
| ff_cold | 1337 | 752 | -0.38 | 0.99997 | 0.36 |
| ff_hot | 1897 | 1066 | -0.49 | 0.99997 | 0.46 |
| ss_hot_rlow | 1889 | 1058 | -0.54 | 0.99999 | 0.69 |
| ss_cold_1v98 | 919 | 520 | -0.56 | 0.99947 | 0.56 |
| ff_hot_1v62 | 1811 | 1015 | -0.51 | 0.99999 | 0.72 |
| ss_cold_rlow | 1272 | 717 | -0.42 | 0.99993 | 0.11 |
| ff_cold_rhigh | 917 | 516 | -0.45 | 0.99993 | 0.54 |
| ff_hot_rhigh | 1256 | 707 | -0.56 | 1.00000 | 0.05 |
| ff_cold_rhigh_1v62 | 871 | 490 | -0.46 | 0.99999 | 0.34 |
| ff_hot_rhigh_1v62 | 1208 | 679 | -0.58 | 0.99999 | 0.64 |
| sf_cold | 1022 | 572 | -0.46 | 0.99956 | 0.04 |
| fs_cold | 1038 | 589 | -0.47 | 0.99993 | 0.32 |

The block still draws more than the 0.5 mA that the budget gives the bias and servo at typical, at tt too (0.72 mA), so this is not a crossing effect. It stands in signoff/pending as bias_current_budget.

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
| tt | 0 | 4.4e-05 | 2.85 | met |
| ss_cold | 0 | 3.2e-05 | 0.0013 | met |
| ss_hot | 0 | 7.5e-05 | 0.508 | met |
| ff_cold | 0 | 7.3e-05 | 15.8 | met |
| ff_hot | 0 | 0.0075 | 38.9 | met |
| ss_hot_rlow | 0 | 7.5e-05 | 0.508 | met |
| ss_cold_1v98 | 0 | 5.8e-05 | 1.67 | met |
| ff_hot_1v62 | 0 | 0.0047 | 7.35 | met |
| ss_cold_rlow | 0 | 3.2e-05 | 0.0013 | met |
| ff_cold_rhigh | 0 | 7.3e-05 | 15.8 | met |
| ff_hot_rhigh | 0 | 0.0075 | 38.9 | met |
| ff_cold_rhigh_1v62 | 0 | 3.4e-05 | 0.132 | met |
| ff_hot_rhigh_1v62 | 0 | 0.0047 | 7.35 | met |
| sf_cold | 0 | 3.3e-05 | 0.00056 | met |
| fs_cold | 0 | 3.3e-05 | 0.315 | met |

The decode holds at every crossing. With PD high and TSEL at mid-rail the input gates draw up to 38.9 uA at ff, 125 C and 1.98 V, where the hand-written netlist of the previous record drew 74.4 uA. This is a floating-pin case with no row, and it goes away when the pins are driven to a rail.

## The intercept at the cold crossings

The intercept is least where M3's overdrive is least, and the constant-gm bias scales every overdrive as 1/(mu Cox R). So the cold crossings, where the mobility is highest, are where the model's row iip3 could fail. `make crossing-iip3` runs the model bench (the Verilog-A model fitted at the corner, beside the whole IP's own two-tone) at the six cold crossings, on the extracted core. The figures below come from the target's command, `signoff sim crossings/jarnic_crossings.toml model --corner C --samples 0`, at each corner in the tree of commit 9b484ee.

| Crossing | Model IIP3 | Transistor IIP3 | Model gain less transistor gain | Supply current (ac bench of make crossings above, same circuits) |
| --- | --- | --- | --- | --- |
| ss_cold_1v98 | -9.21 dBm | -9.18 dBm | -0.055 dB | 7.27 mA |
| ss_cold_rlow | -5.86 dBm | -5.85 dBm | -0.044 dB | 10.08 mA |
| ff_cold_rhigh | -10.48 dBm | -10.48 dBm | -0.057 dB | 7.27 mA |
| ff_cold_rhigh_1v62 | -9.04 dBm | -9.03 dBm | -0.058 dB | 6.85 mA |
| sf_cold | -7.21 dBm | -7.19 dBm | -0.058 dB | 8.07 mA |
| fs_cold | -7.80 dBm | -7.78 dBm | -0.047 dB | 8.19 mA |

The locked corners read -8.49 dBm at ss_cold (high resistors) and -7.78 dBm at ff_cold (low resistors) in the CI run of 9952df9 (model on the extracted core). Fast transistors with high resistors at 1.98 V and -40 C miss the specification's -10 dBm by 0.48 dB. High resistors cut the bias currents by a third there (7.27 against 10.64 mA at ff_cold), and M3's overdrive with them. The model follows the transistors within 0.03 dB at every crossing, so the miss is the circuit's. The attempts to recover it are in doc/failures/38-intercept-fast-cold.md, and the crossing stands in signoff/pending as crossing_iip3_fast_cold.

## Open

| Crossing | Row | Figure | Limit | State |
| --- | --- | --- | --- | --- |
| ff_hot_rhigh_1v62 | s11_band | -8.74 dB, extracted | -9 dB or less | open, listed as crossing_s11_fast in signoff/pending |
| ff_cold_rhigh | iip3 | -10.48 dBm, model on the extracted core | -10 dBm or more | open, listed as crossing_iip3_fast_cold in signoff/pending |
| ff_hot_rhigh_1v62 | nf_900 | 4.41 dB, and 4.49 dB in the worst of 20 samples, extracted | 4.5 dB or less | met with the least margin of any corner, no listing needed |
| every hot and cold crossing | detector constant share of the testmode budget | up to 2.05 dB from tt, schematic | 1.0 dB at 27 C | no row away from 27 C, listed |
