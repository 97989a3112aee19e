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

RESULTS_TABLE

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
