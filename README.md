# Jarnic

Jarnic is a wideband noise-cancelling low-noise amplifier for the 433, 868 and 915 MHz bands, built as a SKY130 hard macro on one supply of 1.62 to 1.98 V for -40 to 125 C. A common-source stage with resistive shunt feedback sets the 50 ohm input. An auxiliary common-source stage and a source follower sense the input and the matching stage's drain and add them at RFOUT, so the channel noise of the matching transistor cancels while the signal adds. A constant-gm bias holds the transconductances over temperature, and a square-law detector with a matched dummy lets a tester read the gain as a DC level on one pin.

This is release 0.2. Every binding row of the specification that the transistors can be judged on is met with the core drawn and extracted, at the five locked corners, at the crossing ss_hot_rlow and in 20 mismatch samples at each of them. The crossings of the specification's ranges were run outside CI, and one of them misses S11 by 0.26 dB. That miss, and every part of release 0.3 (the Verilog-A model, the logic's RTL and flow, the test procedure and the datasheet), stand in `signoff/pending`.

## Block diagram

```
 off-chip           +-------------------- jarnic_core --------------------+
 50 ohm -||- RFIN --+ jarnic_lna: M1 + cascode, Rf, PMOS load, X servo     +-- RFOUT --+-- 150 fF mixer input
 100 pF    |        |             M2 + cascode, M3 follower AC-coupled     |           |
   pad 0.5 pF       |             from X, bleed, RFOUT servo on M3's gate  |     +-----+------+
                    | jarnic_bias: beta multiplier, start-up, replicas,     +IDET-+ jarnic_det +-- DET, DUM
                    |             VREF, VREP, IDET                          |     +-----+------+
                    +--------+------------------+--------------------------+           |
                           EN|              VREP|                          DET_EN|
 PD, TSEL1, TSEL0 -- jarnic_ctrl -- S_*, S_*B --+-- jarnic_tbus (3 T switches) <-- DET, DUM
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

## How the core holds its levels

M3's gate is AC-coupled from node X, so the stack of M1 under the load and the stack of M2 under M3 no longer share a threshold. Two slow servos set the DC levels. One compares X/2 with VDD/4 and drives the load gate, so X sits at VDD/2 and the M1 stack and the load each keep about 0.8 V. The other, a symmetric OTA, compares 3/4 of RFOUT with VREF and drives M3's gate bias. VREF is I R of the constant-gm bias, which follows M2's overdrive, so RFOUT keeps M2 and its cascode about 0.1 and 0.2 V above saturation at every corner. M2, its cascode and M3 are nfet_01v8_lvt, so they interleave in one row and gm2/gm3 tracks over process.

## Results

The figures are from the `signoff run signoff/jarnic.toml` of one `bash .ci/run` in a fresh clone of commit 2d4cd9f on this machine, with nothing else running, read from that run's spec/table.md and values.csv. A run of 78861be gave the same figures. In that run jarnic_core is the extracted layout (Magic's netlist with its fingers merged), while the detector, the test bus and the control logic are schematics, so "extracted core" below means the whole IP on that netlist. The worst corner is the worst of the five locked corners, ss_hot_rlow and the temperature sweeps.

| Figure | Bench | Typical | Worst | Limit | From |
| --- | --- | --- | --- | --- | --- |
| Gain from RFIN, least over 0.3 to 0.96 GHz | ac | 17.95 dB | 17.12 dB (ss_hot) | 14 dB or more | extracted core |
| Gain at 900 MHz from power-up, -30 dBm in | chain | 18.07 dB | 17.23 dB (ss_hot) | 14 dB or more | extracted core |
| S11, greatest over the band, 0.5 pF pad | ac | -11.70 dB | -9.75 dB (ss_hot) | -9 dB or less | extracted core |
| NF at 900 MHz | noise | 3.12 dB | 4.33 dB (ss_hot) | 4.5 dB or less | extracted core |
| NF at node X, without the auxiliary path | noise | 8.48 dB | 10.04 dB (ss_hot) | | extracted core |
| NF in 20 mismatch samples at every corner | noise | 3.06 to 3.20 dB | 4.40 dB (ss_hot) | 4.5 dB or less | extracted core |
| Band gain in 20 mismatch samples at every corner | ac | 17.58 to 18.29 dB | 16.71 dB (ss_cold) | 14 dB or more | extracted core |
| Cancellation residual, RFOUT over X for a current at X | noise | 0.30 to 0.36 (20 samples) | | 0.45 (own row) | extracted core |
| Input intercept, two tones at 900 and 910 MHz | twotone | -5.4 dBm | -8.5 dBm (ss_cold) | -10 dBm (own row) | extracted core |
| Supply current, normal mode | supply | 10.18 mA | | 11 mA or less at tt | extracted core |
| Supply current spread, sigma over mean in 20 samples | ac | 1.7 % | | 5 % (own row) | extracted core |
| Rollett K, least from 10 MHz to 10 GHz | sparam | 2.31 | 2.13 (ff_cold) | above 1 | extracted core |
| abs(Delta), greatest from 10 MHz to 10 GHz | sparam | 0.86 | 0.88 (ss_hot) | below 1 | extracted core |
| X servo phase margin | servo | 68.4 deg | 64.8 deg (ss_cold), 64.0 deg in 20 samples | 45 deg or more | extracted core |
| Start-up: iref 20 us after PD falls | startup | 0.99999 | 0.99997 (ff_cold, also in 20 samples) | 0.95 or more | extracted core |
| RFOUT 30 us after a start from the old latched state | latch | | 0.0009 mV (20 samples, ss_hot) | 10 mV (own row) | extracted core |
| Test-mode gain against .ac gain, -40 and -30 dBm | testmode | 0.15, 0.04 dB | 0.99 dB (ff_hot, -40 dBm) | 2 dB or less | extracted core |
| VREP on TEST against RFIN | startup | 0.64 mV | 3.5 mV (ss_cold) | 15 mV (own row) | extracted core |
| Test bus resistance into the tester | startup | 200 ohm | 3.3 kohm (ss_cold) | | extracted core |
| Gain spread at 900 MHz, every corner and temperature | ac | 0.86 dB | | 3 dB or less | extracted core |
| S11 at ss_hot_rlow | ac | | -11.34 dB | -9 dB (own row) | extracted core |

The noise figure with the auxiliary path is 5.4 dB below that of the matching stage alone at tt, which is the noise cancellation at work. The device figures behind these rows (saturation margins, gm2/gm3 against 1 + Rf/Rs, gamma at M2's bias, the formula's F) come from `make diagnostics` on the schematic and stand in doc/diagnostics.md. The test mode uses the one-point calibration at typical of benches/calibration.sp (`make calibrate`), and doc/testmode_budget.md splits its error into terms. The stretch rows stay missed: NF at tt 3.12 dB against 3 dB, S11 at tt -11.70 dB against -12 dB.

The intercept is extrapolated only where the IM3 slope is 3: the bench refuses a slope outside 3 +/- 0.3.

## Crossings

`make crossings` ran the core and the servo (extracted core) and each unit bench (schematic) at fifteen corners, the locked ones and the crossings of slow and cold, fast and hot at low supply, both resistor corners against each process, and the two skewed processes (doc/crossings.md). Everything holds but S11 at ff, 125 C, 1.62 V with high resistors, which reads -8.74 dB against -9 dB after five recorded attempts (doc/failures/22-crossing-match.md) and stands in signoff/pending as crossing_s11_fast. The detector constant moves up to 2 dB from tt hot and cold, where the test mode has no row.

## Run time

The whole CI run of 2d4cd9f took 11.7 minutes of wall time on 8 cores (74 minutes of CPU time). Each bench's `minutes` in signoff/jarnic.toml is at least three times the wall time of one run at tt, one run to a core, in the CI run of 78861be: ac 1.0 s a temperature, noise 1.3 s, sparam 0.7 s, servo 0.9 s, supply 3.8 s, startup 4.4 s, chain 23 s, twotone 50 s and testmode 458 s (up to 550 s at -30 dBm in other runs, so 28 minutes). Summed over their runs in the whole spec check, the benches took: testmode 41 min, startup 10.1 min, latch 6.9 min, twotone 4.7 min, chain 2.3 min, noise 2.1 min, servo 2.0 min, ac 1.8 min, sparam and supply under 0.1 min each.

## Layout

jarnic_core is drawn by one Magic script from the kit's device generators (doc/layout.md), with M2, M2C and M3 interleaved in one row and the bias resistors in one row with Rf. `signoff run signoff/jarnic_core.toml` judges the core alone: zero DRC errors in KLayout and Magic, an LVS match, the core bench on Magic's extracted netlist at the five corners, and a planted layout fault that LVS catches. In signoff/jarnic.toml the core has its layout too, so every whole-IP row simulates the extracted core. `make extracted` takes Magic's netlist from `signoff extract` and merges its parallel fingers (jarnic/fingers.py), which changes no figure by more than 0.02 dB and makes the whole run about five times faster (doc/failures/21-extracted-run-time.md).

![jarnic_core](doc/layout_jarnic_core.png)

## Tools and commands

The project needs the open flow of this machine kind (ngspice, xschem, the sky130A kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make sim` | sets up the Python environment, netlists the schematics and runs the main job: the whole chain at typical from power-up with -30 dBm at 900 MHz |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws jarnic_core in Magic into build/layout/jarnic_core.gds and redraws doc/layout_jarnic_core.png |
| `make extracted` | extracts the drawn core and merges its parallel fingers into build/extracted/jarnic_core.merged.spice |
| `make diagnostics` | device figures of the schematic at every corner and in 20 samples (outside CI), recorded in doc/diagnostics.md |
| `make calibrate` | the one-point test-mode calibration at tt, -35 dBm (outside CI), written to benches/calibration.sp |
| `make testmode-budget` | the test-mode error split into its terms at tt, ss_cold and ff_hot (outside CI), recorded in doc/testmode_budget.md |
| `make crossings` | each block's shortest bench at fifteen crossings of the specification's ranges (outside CI), recorded in doc/crossings.md |

`bash .ci/run` installs what the machine lacks, prints the pending list and calls `make check`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | xschem leaf cells with their symbols (jarnic_lna, jarnic_bias, jarnic_det, jarnic_tbus), jarnic_core.spice, jarnic.spice (the top) and jarnic_ctrl.spice; cells/gen_jarnic_lna.py and cells/gen_jarnic_bias.py type out jarnic_lna.sch and jarnic_bias.sch |
| benches/ | the signoff benches (ngspice decks sharing benches/env.sp), the diagnostic deck benches/diag.sp with the wiring budget of benches/wires.sp, the core bench benches/core.sp, the generated calibration benches/calibration.sp, and benches/unit/ with each block's own decks |
| jarnic/ | the measurement package (Touchstone and raw readers, Rollett factor, tone gain, two-tone intercept, log check, test-mode terms and calibration, the finger merge of the extracted netlist), tests in tests/ |
| layout/ | the Magic script that draws jarnic_core, and the script of its picture |
| crossings/ | the crossing corners (a configuration that includes signoff/jarnic.toml) and the runner of the unit benches |
| signoff/ | jarnic.toml and jarnic_core.toml, the locked limits they include, and the pending list |
| doc/ | design_review.rst, layout.md, diagnostics.md, crossings.md, testmode_budget.md and the design failures in doc/failures/ |
