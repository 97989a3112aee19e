# Jarnic

Jarnic is a wideband noise-cancelling low-noise amplifier for the 433, 868 and 915 MHz bands, built as a SKY130 hard macro on one supply of 1.62 to 1.98 V for -40 to 125 C. A common-source stage with resistive shunt feedback sets the 50 ohm input. An auxiliary common-source stage and a source follower sense the input and the matching stage's drain and add them at RFOUT, so the channel noise of the matching transistor cancels while the signal adds. A constant-gm bias holds the transconductances over temperature, and a square-law detector with a matched dummy lets a tester read the gain as a DC level on one pin.

This is release 0.1: every block at transistor level, joined into the whole IP and working at the typical corner. Nothing is drawn yet. CI runs every corner, and what is missed there stands in `signoff/pending`.

## Block diagram

```
 off-chip           +-------------------- jarnic_core --------------------+
 50 ohm -||- RFIN --+ jarnic_lna: M1 + cascode, Rf, PMOS load (servo),     +-- RFOUT --+-- 150 fF mixer input
 100 pF    |        |             M2 + cascode, M3 follower, bleed, servo  |           |
   pad 0.5 pF       | jarnic_bias: beta multiplier, start-up, replicas,     |     +-----+------+
                    |             VREP, IDET                              +IDET-+ jarnic_det +-- DET, DUM
                    +--------+------------------+--------------------------+     +-----+------+
                           EN|              VREP|                          DET_EN|
 PD, TSEL1, TSEL0 -- jarnic_ctrl -- S_*, S_*B --+-- jarnic_tbus (3 TGs) <-- DET, DUM
                   (kit standard cells)                     +-- TEST (tester 1 Mohm, 10.5 pF)
```

| Pin | Function |
| --- | --- |
| VDD, VSS | supply, 1.62 to 1.98 V |
| RFIN | RF input, through an off-chip 100 pF block; sits at the M1 gate bias |
| RFOUT | RF output to the on-chip mixer input (150 fF) |
| TEST | test bus: DET, DUM or VREP, high impedance otherwise |
| PD | power-down, active high, overrides TSEL |
| TSEL1, TSEL0 | 00 normal, 01 DET, 10 DUM, 11 VREP |

## Results at typical

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice by one `signoff run signoff/jarnic.toml` (the run of `bash .ci/run` in a fresh clone on this machine) and read from that run's report and logs. The worst corner is the worst of the five corners of the locked limits and the crossing ss_hot_rlow (ss, 1.62 V, 125 C, low resistors).

| Figure | Bench | Typical | Worst corner | Limit |
| --- | --- | --- | --- | --- |
| Gain from RFIN, least over 0.3 to 0.96 GHz | ac | 17.4 dB | 15.2 dB (ss_hot_rlow) | 14 dB or more |
| Gain at 900 MHz from power-up, -30 dBm in | chain | 17.6 dB | 15.3 dB (ss_hot_rlow) | 14 dB or more |
| S11, greatest over the band, 0.5 pF pad | ac | -13.0 dB | -8.6 dB (ss_hot), -3.3 dB (ss_hot_rlow) | -9 dB or less |
| NF at 900 MHz | noise | 3.45 dB | 4.28 dB (ss_hot) | 4.5 dB or less |
| NF at node X, without the auxiliary path | noise | 8.89 dB | | |
| F from 1 + Rs/Rf + gamma/(gm3 Rf) at the operating point | noise | 1.53 dB | | |
| NF in 20 mismatch samples | noise | 3.04 to 4.37 dB | | 4.5 dB or less |
| Supply current, normal mode | supply | 8.17 mA | | 11 mA or less at tt |
| Rollett K, least from 10 MHz to 10 GHz | sparam | 3.02 | 2.80 (ff_cold) | above 1 |
| abs(Delta), greatest from 10 MHz to 10 GHz | sparam | 0.72 | 0.78 (ss_hot_rlow) | below 1 |
| RFOUT operating point, sparam bench and ac bench | sparam, ac | 0.36894 V and 0.36894 V | | |
| Servo phase margin | servo | 59 deg at 1.0 MHz | 56 deg (ss_cold) | 45 deg or more |
| Start-up: iref 20 us after PD falls, lesser of r and 1/r | startup | 0.99999 | 0.99992 (ss_cold) | 0.95 or more |
| Start-up: RFIN and RFOUT against the .op, 20 us after PD falls | startup | 0.001 mV, 0.003 mV | | 10 mV |
| VREP on TEST with TSEL = 11, against RFIN | startup | 0.7 mV | 9.3 mV (ss_cold) | 15 mV (own row) |
| Detector change DUM minus DET at -40 and -30 dBm | testmode | 11.1 mV, 103.6 mV | | |
| Test-mode gain against .ac gain, -40 and -30 dBm | testmode | 0.82 dB, 0.51 dB | 1.97 dB (ss_cold, -40 dBm) | 2 dB or less |
| Gain spread at 900 MHz, every corner and temperature | ac | 0.68 dB | | 3 dB or less |

The noise figure with the auxiliary path is 5.4 dB below that of the matching stage alone, which is the noise cancellation at work. The formula's F leaves out the noise of M1's load, M3, the bleed and the bias resistors, and the imperfect cancellation at 900 MHz (gm2/gm3 is 7.5 against 8.9 for 1 + Rf/Rs), so the bench lies 1.9 dB above it. gamma of nfet_01v8 at the M2 bias is 1.69 (benches/gamma.sp, run as `signoff sim signoff/jarnic.toml gamma --corner tt`), where the plan assumed 1.

The test-mode figures use the typical design value of the detector constant (15.7/V, from benches/unit/det_unit.sp). The one-point calibration comes in release 0.3.

The whole `signoff run` took 10.3 minutes on 8 cores. One run at tt took, with the other corners running beside it: chain 268 s, testmode 358 s and 369 s (-40 and -30 dBm), startup 3 s, supply 2 s, and ac, noise, sparam and servo 1 s or less. Each bench's `minutes` in signoff/jarnic.toml is twice its tt time, rounded up.

What is not met yet, and every part not built yet, stands in `signoff/pending` with its figure and reason. The match at ss_hot is the open design problem of this release (doc/failures/07-ss-hot-headroom.md).

## Tools and commands

The project needs the open flow of this machine kind (ngspice, xschem, the sky130A kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim` | sets up the Python environment, netlists the schematics and runs the main job: the whole chain at typical from power-up with -30 dBm at 900 MHz |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what the machine lacks, prints the pending list and calls `make check`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | xschem leaf cells with their symbols (jarnic_lna, jarnic_bias, jarnic_det, jarnic_tbus), jarnic_core.spice, jarnic.spice (the top) and jarnic_ctrl.spice; cells/gen_jarnic_bias.py types out jarnic_bias.sch from its device table |
| benches/ | the signoff benches (ngspice decks sharing benches/env.sp), benches/gamma.sp, and benches/unit/ with each block's own decks |
| jarnic/ | the measurement package (Touchstone and raw readers, Rollett factor, tone gain, log check), tests in tests/ |
| signoff/ | jarnic.toml, the locked jarnic.limits.toml and the pending list |
| doc/ | design_review.rst and the design failures in doc/failures/ |
