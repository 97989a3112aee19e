# The bias block against its budget

## What failed

The architecture gives the bias block and the servo tails 0.5 mA at typical. The block drew 1.27 mA at tt (bias_unit bench, schematic, tree of b83b47f), and 1.08 mA of it went to the three replicas, which copy M1 and M2 at their own current density: VB2 on 16 of M2's fingers (510 uA), VB1 on 4 of M1's fingers (379 uA) and VREP on 2 of M1's fingers (189 uA). We cut the replica fingers at the same density, with the mirror legs that feed them (MP4, MP15 and MP3) in proportion, and then halved leg A of the beta multiplier. The block now draws 0.72 mA at tt, and no cut that keeps every row reaches 0.5 mA.

A one-finger replica does not copy its device (doc/failures/60-one-finger-replica.md), so VB1 and VREP cannot go below two fingers. With every replica on two fingers the block draws 0.64 mA, and the supply current spread then sets how far VB2 can go:

| VB2, VB1, VREP fingers | Bias current at tt (uA) | idd_spread at tt, extracted core | Verdict |
| --- | --- | --- | --- |
| 16, 4, 2 (b83b47f) | 1272 | 0.0327 | met |
| 2, 2, 2 | 637 | 0.0506 | missed |
| 3, 2, 2 | 668 | 0.0468 | met |
| 4, 2, 2 | 700 | 0.0510 | missed |
| 6, 2, 2 (415576f) | 764 | 0.0431 | met |
| 8, 2, 2 | 828 | 0.0277 | met |
| 6, 2, 2 with leg A halved (2d7d3f9) | 717 | 0.0327 | met, kept |

The bias currents are from the bias_unit bench at tt (schematic). The spreads are from the ac bench in 20 mismatch samples at tt with the whole IP on the extracted core, each after `make extracted` with those sizes. The spread does not fall steadily with the finger count, because 20 samples estimate a sigma only to about 16 % and each geometry draws its own samples. With two to four VB2 fingers it sits within that noise of 0.05, so we kept six.

Leg A (MP1 into the diode MN1) carried 94 uA at 3.8 times the current density of MN3. MP1 now has 15 units and MN1 two of MN3's four fingers, so the density ratio, the reference current and every output of the block stay as they were (VB1 0.8503 V, VB2 0.6803 V, iref 47.4 uA in leg A at tt, bias_unit). MN1's offset grows by the square root of two, and the offset of the pair goes straight into the 75 mV across R (doc/failures/13-bias-mismatch.md).

## Cause

I2 is about two thirds of the supply current, and the VB2 replica sets it. The replica's threshold mismatch goes as one over the square root of its fingers. On the schematic at tt, in 20 samples of the diag bench, gm2 spreads with a sigma of 2.26 mS with 16 replica fingers, 3.03 mS with 6 and 4.75 mS with 2, and idd_spread reads 0.0184 with 16 and 0.0397 with 2 (ac bench).

## What it costs

Every row that the cut can move still holds on the extracted core. The table gives each row at its worst corner, in 20 mismatch samples where the row has them. Before is the tree of b83b47f, after is 2d7d3f9, both from `signoff sim signoff/jarnic.toml BENCH --corner CORNER --samples 20 -j 2` on this machine with the layout rebuilt by `make extracted`. Before-figures marked CI are from the CI run of 42b1c37 (doc/datasheet.md), which has the same bias block as b83b47f.

| Row | Before | After | Limit |
| --- | --- | --- | --- |
| idd at tt | 10.18 mA | 9.62 mA | 11 mA |
| idd_spread at tt | 0.0327 | 0.0327 | 0.05 |
| nf_mismatch_corners, ss_hot nominal | 4.3261 dB | 4.3265 dB | 4.5 dB |
| nf_mismatch_corners, ss_hot worst sample | 4.434 dB | 4.416 dB | 4.5 dB |
| nf_mismatch_corners, ss_hot_rlow worst sample | 4.005 dB (CI) | 3.955 dB | 4.5 dB |
| gain_mismatch_corners, ss_cold worst sample | 16.76 dB | 16.87 dB | 14 dB |
| servo_pm, ss_cold | 64.8 deg (CI) | 65.4 deg | 45 deg |
| servo_pm_mismatch, ss_cold | 64.0 deg (CI) | 64.8 deg | 45 deg |
| startup_mismatch, worst | 0.99990 (ss_cold) | 0.99991 (ss_cold, ff_cold) | 0.95 |
| wake_up, worst | 11.94 us (ss_cold) | 11.48 us (ss_hot) | 20 us |
| vrep_on_test, ss_cold | 3.465 mV | 3.465 mV | 15 mV |
| pd_entry, worst | 0.418 (ss_cold, CI) | 0.438 (ss_cold) | 1 |
| testmode, tt | 0.108 dB (CI) | 0.110 dB | 2 dB |
| testmode, ss_cold | 0.932 dB (CI) | 0.930 dB | 2 dB |

The noise figure at ss_hot is 0.4 mdB higher at nominal and 18 mdB lower in the worst sample, and nf_900 reads as in the CI run to the printed digit at every corner. The supply current falls by 0.55 mA at tt, the whole of the cut. The testmode rows were run once, at tt and ss_cold only. The gate filters R10/C1 and R11/C2 now see the replicas' 1/gm of about 0.5 kohm (VB1, two fingers at a gm/ID near 10 /V) and 0.4 kohm (VB2, six fingers near 13 /V) in series with their 6.9 kohm, against 0.26 and 0.05 kohm before, so the RFIN time constant grows by about 3 %. The noise of the bias at the gates of M1 and M2 does not show in the noise figure at any corner, and wake-up at ss_cold is 11.42 us against 11.94 us before.

I1 and I2 spread more in samples. On the schematic at tt, gm2 spreads with a sigma of 3.11 mS against 2.26 mS before, and gm1 with 0.419 mS against 0.335 mS (diag bench, 20 samples, 2d7d3f9 against b83b47f). In 100 samples at tt on the extracted core, idd_spread reads 0.0381 against 0.0282 before, which is the better estimate of what the cut costs. It leaves the row 24 % of margin where it had 44 %. At ss_cold, where no row takes it, the 20-sample spread reads 0.0411 against 0.0421 before.

VREP is held by no sampled row. Its distance from RFIN in the startup bench's 20 samples reached 18.3 mV at tt and 15.9 mV at ss_cold before, 16.2 and 19.3 mV with VB2 at six fingers alone (415576f), and 7.1 and 10.1 mV at 2d7d3f9, against 15 mV for the nominal row. Each geometry draws its own samples, so these figures say that VREP can stand 15 to 20 mV from RFIN in a single part, and that the cut did not change it by more than the draw does.

## What is left

The block draws 0.72 mA at tt, and the two servos' tails and ISRV add about 15 uA (doc/failures/46-servo-tail-headroom.md), so the row bias_current_budget stays in signoff/pending. What remains is the two 2-finger replicas of M1 (190 and 189 uA), the six-finger replica of M2 (191 uA), leg A (47 uA), leg B (25 uA) and the small legs (cascode gates, VREF, IDET and the sink line, about 75 uA). Fewer fingers cannot take it further. VREP could be taken from the VB1 replica through a switch that closes only in the replica mode, which saves 189 uA but lets the test bus load the LNA bias. That was not tried.

## After the merge with the servo redesign

The six-finger VB2 replica spread I2 enough, in samples, to take the RFOUT servo's room at ss_hot_rlow on the extracted core (11.3 and 18.3 dB of loop gain in the worst of 20 samples against the row's 20 dB, doc/failures/53-servo-room-in-samples.md). The VB2 replica is back on 16 fingers, and the bias block draws 1.14 mA at tt (0.78 to 1.70 mA over the six corners, `python3 crossings/units.py crossings/jarnic_crossings.toml --benches bias_unit`, schematic, commit 3a28d00), including the bleed replica's chain of the servo redesign. bias_current_budget stays in signoff/pending with that figure.
