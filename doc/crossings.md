# Crossings

The five locked corners pair slow transistors with high passives and low supply, and fast transistors with low passives and high supply. The specification's ranges allow every other pairing too, so before the corners count as closed we run each block's shortest bench once at the crossings of those ranges. `make crossings` does this outside CI. It is not a sign-off. It keeps the record below, and any crossing that breaks a row has to become a corner of signoff/jarnic.toml or a listed miss.

Every figure of the core, noise and servo sections comes from the commands of `make crossings` on the redrawn core, run at the nine crossings in the tree of commit 7c23545 and at the six corners of signoff/jarnic.toml in the tree of 3a28d00, after `make extracted` in each (the commands below, with CROSSING_JOBS=2, were run one corner after another, without the target's own rebuild, while other runs used the machine). Between the two trees only the gate ties of the mirror's outer dummies (doc/failures/54) and the model changed; these benches were not run again at the crossings for them. The intercept section is from the model bench at the cold crossings in the tree of 3a28d00. The ac, noise and servo benches run the whole IP with jarnic_core extracted and the detector, test bus and control logic as schematics. The unit benches run the schematic of one block alone, and their tables are from the trees that each names.

Against the record of release 0.4 (tree of a86f119), every crossing now meets every binding row: S11 at ff_hot_rhigh_1v62 reads -9.60 dB where it read -8.74 dB, and the intercept at ff_cold_rhigh reads -8.10 dBm where it read -10.48 dBm.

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
signoff sim crossings/jarnic_crossings.toml servo_rfout --corner CORNER --samples 0 -j 2 --out build/crossings/servo_rfout/CORNER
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
| tt | 18.42 | 18.56 | -12.17 | 10.05 | 0.907 | 0.520 | met |
| ss_cold | 17.55 | 17.71 | -11.00 | 6.79 | 0.814 | 0.440 | met |
| ss_hot | 17.67 | 17.89 | -10.77 | 10.06 | 0.819 | 0.513 | met |
| ff_cold | 18.31 | 18.39 | -12.18 | 10.59 | 0.994 | 0.541 | met |
| ff_hot | 18.04 | 18.15 | -11.62 | 15.23 | 0.996 | 0.617 | met |
| ss_hot_rlow | 17.82 | 17.97 | -11.57 | 14.98 | 0.813 | 0.531 | met |
| ss_cold_1v98 | 18.19 | 18.34 | -11.66 | 7.22 | 0.991 | 0.524 | met |
| ff_hot_1v62 | 17.39 | 17.52 | -10.92 | 14.38 | 0.809 | 0.532 | met |
| ss_cold_rlow | 17.99 | 18.10 | -12.57 | 9.96 | 0.818 | 0.448 | met |
| ff_cold_rhigh | 17.96 | 18.08 | -10.89 | 7.27 | 0.993 | 0.531 | met |
| ff_hot_rhigh | 17.43 | 17.58 | -10.11 | 10.10 | 0.998 | 0.594 | met |
| ff_cold_rhigh_1v62 | 17.42 | 17.55 | -10.21 | 6.81 | 0.812 | 0.448 | met |
| ff_hot_rhigh_1v62 | 17.21 | 17.39 | -9.60 | 9.61 | 0.807 | 0.511 | met |
| sf_cold | 17.65 | 17.75 | -11.47 | 7.99 | 0.815 | 0.445 | met |
| fs_cold | 17.88 | 18.02 | -11.84 | 8.11 | 0.814 | 0.450 | met |

Every crossing meets both limits. The least margin is S11 at ff_hot_rhigh_1v62, -9.60 dB at the band's top, where the release before missed with -8.74 dB (five attempts in doc/failures/22-crossing-match.md). The constant-gm bias holds gm1 Rf near 8.8 at every corner, so at high resistors and 125 C Rf grows and gm1 falls below the 1/Rs that the match needs, and the gain from RFIN to X rolls off across the band through the capacitance at X. The redrawn wiring (RFIN 94 fF, G2 228 fF and X 54 fF, against 169, 355 and 68 fF) gives back 0.86 dB of it.

## Noise

Figures are from the noise bench on the extracted core at 900 MHz, with the source's noise taken at 290 K. nf_x_900_db is the noise figure at node X, the matching stage without the auxiliary path. cancel_residual is RFOUT over X for a current injected at X, the part of the matching stage's noise that the auxiliary path leaves. The limit is the specification's NF of at most 4.5 dB (nf_900).

| Crossing | NF at 900 MHz (dB) | NF at X (dB) | Cancellation residual | Margin to 4.5 dB | Verdict |
| --- | --- | --- | --- | --- | --- |
| tt | 2.96 | 8.30 | 0.285 | 1.54 | met |
| ss_cold | 2.78 | 7.82 | 0.386 | 1.72 | met |
| ss_hot | 4.09 | 9.89 | 0.313 | 0.41 | met |
| ff_cold | 2.19 | 7.14 | 0.233 | 2.31 | met |
| ff_hot | 3.58 | 9.18 | 0.229 | 0.92 | met |
| ss_hot_rlow | 3.78 | 9.71 | 0.215 | 0.72 | met |
| ss_cold_1v98 | 2.64 | 7.63 | 0.376 | 1.86 | met |
| ff_hot_1v62 | 3.72 | 9.55 | 0.203 | 0.78 | met |
| ss_cold_rlow | 2.31 | 7.45 | 0.255 | 2.19 | met |
| ff_cold_rhigh | 2.55 | 7.53 | 0.357 | 1.95 | met |
| ff_hot_rhigh | 4.17 | 9.69 | 0.378 | 0.33 | met |
| ff_cold_rhigh_1v62 | 2.62 | 7.77 | 0.348 | 1.88 | met |
| ff_hot_rhigh_1v62 | 4.07 | 10.01 | 0.295 | 0.43 | met |
| sf_cold | 2.55 | 7.62 | 0.346 | 1.95 | met |
| fs_cold | 2.40 | 7.59 | 0.292 | 2.10 | met |

Every crossing meets the limit. The worst is ff_hot_rhigh at 1.98 V with 4.17 dB, 0.33 dB under the limit, then ss_hot (4.09 dB) and ff_hot_rhigh_1v62 (4.07 dB). The hot corners with high resistors stay the worst, because the constant-gm bias lowers every transconductance as the resistors rise, the devices' noise grows with temperature, and gm2/gm3 falls short of 1 + Rf/Rs there. MP16 gives M3 more current at 1.98 V, which the intercept at the fast cold corner needs, and costs about 0.06 dB of NF at ff_hot_rhigh (schematic, doc/failures/53-servo-room-in-samples.md), so that crossing now leads ff_hot_rhigh_1v62.

The crossings were not run in mismatch samples for the redrawn core. In the release before, the worst of 20 samples at ff_hot_rhigh_1v62 lay 0.08 dB above its nominal figure (4.49 against 4.41 dB, tree of a86f119); at ss_hot the redrawn core gives 4.15 dB in 20 samples against 4.09 dB nominal (the CI run of the README).

The bench prints the temperature that the source's own noise stands for (source_temp_k), and it reads the corner's temperature at every crossing (233.15, 300.15 and 398.15 K). The bench subtracts that contribution and puts back the one of 290 K, so the figures are referred to 290 K as the definition asks.

## Servo

Figures are from the servo bench on the extracted core. The limit is the specification's phase margin of at least 45 degrees (servo_pm).

| Crossing | Phase margin (deg) | Crossover (kHz) | DC loop gain (dB) | Verdict |
| --- | --- | --- | --- | --- |
| tt | 76.0 | 737 | 53.1 | met |
| ss_cold | 73.1 | 615 | 59.8 | met |
| ss_hot | 75.6 | 551 | 48.7 | met |
| ff_cold | 77.8 | 714 | 50.2 | met |
| ff_hot | 79.1 | 504 | 42.2 | met |
| ss_hot_rlow | 79.6 | 816 | 36.4 | met |
| ss_cold_1v98 | 73.0 | 437 | 54.1 | met |
| ff_hot_1v62 | 79.9 | 749 | 40.4 | met |
| ss_cold_rlow | 75.4 | 882 | 54.6 | met |
| ff_cold_rhigh | 73.9 | 344 | 49.6 | met |
| ff_hot_rhigh | 74.6 | 261 | 43.0 | met |
| ff_cold_rhigh_1v62 | 74.9 | 603 | 56.5 | met |
| ff_hot_rhigh_1v62 | 77.1 | 456 | 45.5 | met |
| sf_cold | 74.2 | 603 | 57.0 | met |
| fs_cold | 75.0 | 849 | 57.2 | met |

## RFOUT servo

Figures are from the servo_rfout bench on the extracted core, with the loop broken at VB3 and the X servo closed. The project's rows ask for a DC loop gain of 20 dB or more, a phase margin of 45 degrees or more, RFOUT within 10 mV of its set point, and 0.22 V or more from D2 to RFOUT (rfout_servo_gain_mismatch, rfout_servo_pm, rfout_servo_error_mismatch, rfout_cascode_room).

| Crossing | DC loop gain (dB) | Phase margin (deg) | Crossover (kHz) | Error against set point (mV) | VDD - VB3 (V) | RFOUT - D2 (V) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 48.4 | 62.7 | 589 | -1.4 | 0.492 | 0.297 | met |
| ss_cold | 47.0 | 60.6 | 418 | -2.2 | 0.304 | 0.286 | met |
| ss_hot | 40.8 | 63.6 | 451 | -2.4 | 0.271 | 0.258 | met |
| ff_cold | 50.3 | 62.8 | 740 | -1.0 | 0.708 | 0.337 | met |
| ff_hot | 47.3 | 63.6 | 650 | -1.6 | 0.612 | 0.296 | met |
| ss_hot_rlow | 30.3 | 65.3 | 519 | -4.2 | 0.178 | 0.252 | met |
| ss_cold_1v98 | 50.0 | 62.6 | 562 | -1.3 | 0.591 | 0.354 | met |
| ff_hot_1v62 | 43.5 | 63.7 | 537 | -2.9 | 0.369 | 0.241 | met |
| ss_cold_rlow | 45.0 | 59.5 | 498 | -2.4 | 0.249 | 0.276 | met |
| ff_cold_rhigh | 50.5 | 63.0 | 551 | -0.8 | 0.749 | 0.346 | met |
| ff_hot_rhigh | 48.7 | 63.9 | 489 | -1.5 | 0.673 | 0.313 | met |
| ff_cold_rhigh_1v62 | 49.1 | 61.3 | 433 | -1.6 | 0.464 | 0.280 | met |
| ff_hot_rhigh_1v62 | 46.0 | 64.4 | 434 | -2.4 | 0.446 | 0.252 | met |
| sf_cold | 48.9 | 59.5 | 404 | -1.9 | 0.399 | 0.276 | met |
| fs_cold | 46.9 | 61.0 | 519 | -2.1 | 0.318 | 0.282 | met |

The servo regulates at every crossing. The least loop gain is at ss_hot_rlow (30.3 dB), where VB3 keeps 0.178 V under VDD, and the least room for M2C is at ff_hot_1v62 (0.241 V).

## Intercept at the cold crossings

Figures are from the model bench (`make crossing-iip3`, here its commands by hand, tree of 3a28d00): the Verilog-A model fitted at the crossing from block runs of the extracted core, and the whole IP's two-tone beside it. The limit is the specification's -10 dBm (iip3).

| Crossing | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Verdict |
| --- | --- | --- | --- |
| ss_cold_1v98 | -6.24 | -6.21 | met |
| ss_cold_rlow | -4.48 | -4.47 | met |
| ff_cold_rhigh | -8.10 | -8.07 | met |
| ff_cold_rhigh_1v62 | -8.90 | -8.88 | met |
| sf_cold | -4.85 | -4.85 | met |
| fs_cold | -8.13 | -8.10 | met |

Every cold crossing meets the limit. The least is ff_cold_rhigh_1v62 with -8.90 dBm. The bleed's share of I2 now falls at the cold corners and at 1.98 V (doc/failures/53-servo-room-in-samples.md), which gives M3 the overdrive that the intercept needs there. Before the model took the zero of Rf's coupling capacitor (doc/model.md), its fit failed at four of these crossings by 5.1 to 6.4 %.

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

The core revision put the VB2 replica back on 16 fingers (doc/failures/53) and added the bleed replica's chain of the servo redesign, so the bias unit benches were run again at every crossing in the tree of 0a30364 (`python3 crossings/units.py crossings/jarnic_crossings.toml --benches bias_unit bias_startup --jobs 2 --out build/crossings/unit`, schematic):

| Crossing | Bias current (uA) | iref (uA) | VREP less VB1 (mV) | iref ratio 20 us after EN | Settling to 5 % (us) | Verdict |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1140 | 47.4 | -0.51 | 0.99990 | 0.52 | met |
| ss_cold | 782 | 32.4 | -0.51 | 0.99992 | 0.20 | met |
| ss_hot | 1139 | 47.5 | -0.58 | 1.00000 | 1.03 | met |
| ff_cold | 1197 | 49.7 | -0.38 | 0.99993 | 0.24 | met |
| ff_hot | 1695 | 70.6 | -0.49 | 0.99995 | 0.84 | met |
| ss_hot_rlow | 1693 | 71.2 | -0.54 | 0.99999 | 1.10 | met |
| ss_cold_1v98 | 830 | 34.2 | -0.56 | 0.99991 | 0.73 | met |
| ff_hot_1v62 | 1617 | 67.7 | -0.51 | 1.00000 | 1.14 | met |
| ss_cold_rlow | 1141 | 47.7 | -0.42 | 0.99996 | 0.56 | met |
| ff_cold_rhigh | 825 | 34.0 | -0.45 | 0.99974 | 0.68 | met |
| ff_hot_rhigh | 1127 | 46.7 | -0.56 | 0.99999 | 0.47 | met |
| ff_cold_rhigh_1v62 | 780 | 32.3 | -0.46 | 0.99965 | 0.09 | met |
| ff_hot_rhigh_1v62 | 1080 | 45.0 | -0.58 | 1.00000 | 1.10 | met |
| sf_cold | 908 | 37.8 | -0.46 | 0.99980 | 0.48 | met |
| fs_cold | 939 | 38.9 | -0.47 | 0.99995 | 0.10 | met |

The block draws 1.14 mA at tt and 0.78 to 1.70 mA over the crossings, and every start-up and VREP figure holds. The other unit benches (detector, test bus, control decode) were not run again; their tables above are from the trees they name.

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

## Open

| Crossing | Row | Figure | Limit | State |
| --- | --- | --- | --- | --- |
| ff_hot_rhigh_1v62 | s11_band | -9.60 dB, extracted | -9 dB or less | met in the core revision, was crossing_s11_fast |
| ff_cold_rhigh | iip3 | -8.10 dBm, model on the extracted core | -10 dBm or more | met in the core revision, was crossing_iip3_fast_cold |
| ff_hot_rhigh | nf_900 | 4.17 dB, extracted (not run in samples) | 4.5 dB or less | met with the least margin of any crossing, no listing needed |
| every hot and cold crossing | detector constant share of the testmode budget | up to 2.05 dB from tt, schematic | 1.0 dB at 27 C | no row away from 27 C, listed |
