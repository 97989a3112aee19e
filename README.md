# Jarnic

Jarnic is a wideband noise-cancelling low-noise amplifier for the 433, 868 and 915 MHz bands, built as a SKY130 hard macro on one supply of 1.62 to 1.98 V for -40 to 125 C. A common-source stage with resistive shunt feedback sets the 50 ohm input. An auxiliary common-source stage and a source follower sense the input and the matching stage's drain and add them at RFOUT, so the channel noise of the matching transistor cancels while the signal adds. A constant-gm bias holds the transconductances over temperature, and a square-law detector with a matched dummy lets a tester read the gain as a DC level on one pin. doc/datasheet.md is the datasheet.

This is release 0.5, the core redrawn for margin. The RFOUT servo regulates at every corner and crossing, with M3's body still on VSS: its set point follows a share of VDD as well as the bias, its OTA reaches closer to VDD, and the bleed's share of I2 is shaped over temperature and supply by the bias alone. The replicas that set the LNA's currents sit beside the devices they copy, the PMOS mirror is a common-centroid array with dummies, and the RF nets are within their wiring budget except RFIN. Every crossing of the specification's ranges meets every binding row, NF at ss_hot holds 4.2 dB in 20 samples, and both stretch rows are met at tt. Release 0.4 put Jarnic in its system (power-down from every state, pin defaults, a package with damped decoupling), and release 0.3 added the Verilog-A model, the synthesised control logic, the production test procedure and the datasheet. Every binding row of the specification is met with the core drawn and extracted, at the five locked corners and at ss_hot_rlow. What is not met stands in `signoff/pending` with its reason: the bias block's current against its share of the budget, and RFIN's wiring, 14 fF over its budget.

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
           (rtl/jarnic_ctrl.sv, synthesised)                +-- TEST (tester 1 Mohm, 10.5 pF)
```

| Pin | Function |
| --- | --- |
| VDD, VSS | supply, 1.62 to 1.98 V |
| RFIN | RF input, through an off-chip 100 pF block; sits at the M1 gate bias |
| RFOUT | RF output to the on-chip mixer input (150 fF) |
| TEST | test bus: DET, DUM or VREP, high impedance otherwise |
| PD | power-down, active high, overrides TSEL; pulled up to VDD inside, so an open PD powers the part down |
| TSEL1, TSEL0 | 00 normal, 01 DET, 10 DUM, 11 VREP; pulled down to VSS inside, so open pins read 00 |

## Results

The figures are from the `signoff run signoff/jarnic.toml` of one `bash .ci/run` in a fresh clone of commit 0a30364 on this machine, with nothing else running, read from that run's spec/values.csv; it ended in SIGNOFF PASS for jarnic and jarnic_core. In that run jarnic_core is the extracted layout (Magic's netlist with its fingers merged), while the detector, the test bus, the control logic, the pin defaults and the decoupling are schematics, so "extracted core" below means the whole IP on that netlist. "Model" is the Verilog-A model fitted at the corner from block runs of the extracted core. The worst corner is the worst of the five locked corners, ss_hot_rlow, the temperature sweeps and, where the row has them, 20 mismatch samples. doc/datasheet.md has every row at every corner. The redrawn core has new devices and a new netlist, so its mismatch samples draw differently from those of release 0.4.

| Row | Figure | Typical | Worst | Limit | From |
| --- | --- | --- | --- | --- | --- |
| gain_band | gain from RFIN, least over 0.3 to 0.96 GHz | 18.42 dB | 17.55 dB (ss_cold) | 14 dB or more | extracted core |
| gain_900 | gain at 900 MHz, -40, 27 and 125 C | 18.25 dB | 17.71 dB (ss_cold, -40 C) | 14 dB or more | extracted core |
| gain_900_ceiling | the same, greatest | 18.25 dB | 18.56 dB (tt, 27 C) | 60 dB or less | extracted core |
| function_tt, function | gain at 900 MHz from power-up, -30 dBm in | 18.48 dB | 17.59 dB (ss_cold) | 14 dB or more | extracted core |
| s11_band | S11, greatest over the band, 0.5 pF pad | -12.17 dB | -10.77 dB (ss_hot) | -9 dB or less | extracted core |
| nf_900 | NF at 900 MHz | 2.96 dB | 4.09 dB (ss_hot) | 4.5 dB or less | extracted core |
| nf_mismatch | NF at 900 MHz in 20 samples | 2.99 dB (tt) | 4.15 dB (ss_hot, own row at every corner, held to 4.2 dB) | 4.5 dB or less | extracted core |
| gain_mismatch | band gain in 20 samples | 18.21 dB (tt) | 17.33 dB (ss_cold, own row at every corner) | 14 dB or more | extracted core |
| iip3 | input intercept, two tones at 900 and 910 MHz | -6.37 dBm | -8.56 dBm (ss_hot_rlow) | -10 dBm or more | model |
| iip3_transistors | the same, whole IP (own row) | -6.33 dBm | -8.54 dBm (ss_hot_rlow) | -10 dBm or more | extracted core |
| iip3_model_agreement | model against transistors (own row) | 0.035 dB | 0.035 dB (tt) | 1 dB or less | model |
| model_gain | the model's gain at 900 MHz against the whole IP's | 0.049 dB | 0.063 dB (ff_cold) | 0.5 dB or less | model |
| testmode | test-mode gain against .ac gain, -40 and -30 dBm, 27 C | 0.05, 0.11 dB | 0.98 dB (ff_hot at 27 C, -30 dBm) | 2 dB or less | extracted core |
| testmode_crossing | the same with ss_hot_rlow's process, supply and passives, 27 C (own row) | | 1.26 dB (27 C, -30 dBm) | 2 dB or less | extracted core |
| idd | supply current, normal mode | 10.05 mA | | 11 mA or less at tt | extracted core |
| rollett_k | Rollett K, least from 10 MHz to 10 GHz | 2.51 | 2.32 (ff_hot) | 1 or more | extracted core |
| rollett_delta | abs(Delta), greatest | 0.85 | 0.87 (ss_hot) | 1 or less | extracted core |
| servo_pm | X servo phase margin | 76.0 deg | 73.1 deg (ss_cold), 72.9 deg in 20 samples | 45 deg or more | extracted core |
| rfout_servo_pm | RFOUT servo phase margin (own row, every corner) | 62.7 deg | 60.6 deg (ss_cold), 60.0 deg in 20 samples | 45 deg or more | extracted core |
| rfout_servo_gain_mismatch | RFOUT servo DC loop gain in 20 samples (own row, every corner) | 48.0 dB (tt) | 25.6 dB (ss_hot_rlow) | 20 dB or more | extracted core |
| rfout_servo_error_mismatch | RFOUT against the servo's set point in 20 samples (own row, every corner) | | 7.1 mV (ss_hot_rlow) | 10 mV or less | extracted core |
| rfout_cascode_room | RFOUT less D2, M2C's room (own row) | 0.297 V | 0.252 V (ss_hot_rlow) | 0.22 V or more | extracted core |
| cancel_mismatch_corners | RFOUT over X for a current into X, 20 samples (own row, every corner) | 0.30 (tt) | 0.40 (ss_cold) | 0.45 or less | extracted core |
| startup | iref 20 us after PD releases the dead state | 1.000 | 1.000 (every corner and sample) | 0.95 or more | extracted core |
| wake_up | PD falling to RFOUT and X within 10 mV, after the ramp and after power-down from normal mode (own row) | 9.03 us | 10.4 us (ss_cold, 20 samples) | 20 us or less | extracted core |
| pd_entry | power-down current entered from normal, detector and replica modes against the ramp's, over its allowance (own row) | 0.13 | 0.38 (ss_cold) | 1 or less | extracted core |
| pins_open_pd, tsel_open_pd | power-down current with every pin open, and with TSEL open, over the same allowance (own rows) | 0.002, 0.0007 | 0.005 (ss_hot), 0.0007 (tt) | 1 or less | extracted core |
| tsel_open_normal, test_tsel_open | normal mode with TSEL open: change of supply current, TEST (own rows) | 0 uA, 0.13 mV | 0 uA, 0.16 mV (ff_hot) | 1 uA, 1 mV or less | extracted core |
| package_nf_900 | NF at 900 MHz on the package's bond wires (own row) | 2.95 dB | 4.10 dB (ss_hot), 4.16 dB in 20 samples | 4.5 dB or less | extracted core |
| package_gain_band, package_s11_band | band gain and S11 on the package (own rows) | 18.43 dB, -12.33 dB | 17.57 dB (ss_cold), -10.81 dB (ss_hot) | 14 dB or more, -9 dB or less | extracted core |
| package_rollett_k, package_rollett_delta | K and abs(Delta) on the package, 10 MHz to 10 GHz (own rows) | 3.99, 0.82 | 3.62 (ss_hot_rlow), 0.84 (ss_hot) | 1 or more, 1 or less | extracted core |
| package_function, package_quiet | chain gain on the package, RFOUT before the tone (own rows) | 18.49 dB, 0.0000003 mV | 17.60 dB (ss_cold), 0.00001 mV (ss_hot) | 14 dB or more, 1 mV or less | extracted core |
| logic_bench | failures of the decode, every vector and PD edge | 0 | | 0 | RTL and gate netlist |
| logic_reset | unknown outputs with PD high and TSEL floating | 0 | | 0 | RTL and gate netlist |
| flow_slack_slow | slack at ss_100C_1v60, 5 % derate | 3.17 ns | | 0 ns or more | routed jarnic_ctrl |
| flow_slack_fast | slack at ff_n40C_1v95, 5 % derate | 4.50 ns | | 0 ns or more | routed jarnic_ctrl |
| flow_violations | routing violations | 0 | | 0 | routed jarnic_ctrl |
| nf_900_stretch | NF at 900 MHz, stretch | 2.96 dB | | 3 dB (met, gates nothing) | extracted core |
| s11_band_stretch | S11 over the band, stretch | -12.17 dB | | -12 dB (met, gates nothing) | extracted core |

The project's other rows (VREP on TEST, S11 at ss_hot_rlow, the current spread and the cancellation residual in samples at tt, the start-up from the old latched state) are met too, and the datasheet lists them. The noise figure with the auxiliary path is 5.3 dB below that of the matching stage alone at tt (8.30 dB at node X), which is the noise cancellation at work. The intercept is extrapolated only where the IM3 slope is 3: the benches refuse a slope outside 3 +/- 0.3. The seven planted faults are caught: startup_removed fails spec:startup, rfout_sense_short fails spec:rfout_cascode_room, bleed_sink_miscount fails the model's spec:iip3, logic_det_dum_swapped fails spec:logic_bench, vb3_clamp_removed fails spec:pd_entry, and layout_gates_swapped and layout_mirror_dummy_on_pbias fail LVS in signoff/jarnic_core.toml.

## Power-down and pin defaults

In power-down EN is low, the bias block sits in its forced dead state, and clamps hold every node that would otherwise keep a charge. MVB3 pulls VB3, M3's gate bias, to VSS, because with the RFOUT servo off nothing else drives it and M3 would hold RFOUT up. MPDNE and MPDSRV pull the servo OTA's NE and the tail line ISRV to VDD, so that no PMOS carries subthreshold current into the clamp, and MPD holds SOUT at VDD as before. So the part draws the same current whichever state it entered power-down from. The supply bench of the CI run of 42b1c37 reads 8.40 nA at tt from the supply ramp, and 8.36, 8.43 and 8.41 nA 50 us after PD rises from normal, detector and replica mode (1.08 nA against up to 1.33 nA at ss_cold, 330 nA at ss_hot and 6.93 uA at ff_hot, extracted core). Row pd_entry holds the difference within 10 % of the ramp's current plus 0.5 nA, an allowance derived in benches/supply.sp. Before the clamps the part drew 8.3 uA at tt 25 us after PD (doc/failures/49).

jarnic_pins gives each static pin a default: a weak PMOS pulls PD up to VDD, so an open PD powers the part down, and three weak NMOS in series pull each TSEL pin down to VSS, so open TSEL pins read 00. A driven pin costs 0.35 to 1.17 uA at tt, ss_cold and ff_hot (an ngspice .op of the pull devices alone, schematic, on the tree of 331a80f, doc/datasheet.md), and a fast, cold part draws more. The supply bench reads the part with TSEL open in both modes and with every pin open, each modelled as 1 Gohm to mid-rail (rows pins_open_pd, tsel_open_pd, tsel_open_normal and test_tsel_open).

## How the core holds its levels

M3's gate is AC-coupled from node X, so the stack of M1 under the load and the stack of M2 under M3 no longer share a threshold. Two slow servos set the DC levels. The X servo compares X/2 with VDD/4 and drives the load gate, so X sits at VDD/2 and the M1 stack and the load each keep about 0.8 V. The RFOUT servo, a symmetric OTA, compares about 3/4 of RFOUT with VREF and drives M3's gate bias VB3. VREF is I R of the constant-gm bias plus a share of VDD through RREF, so the set point rises by 87 mV from ss_cold to ss_hot_rlow where I R alone rose by 290 mV, and it lands near what M2's cascode needs where the stack is shortest. The OTA's output mirror runs near weak inversion, so it keeps its gain with VB3 0.18 V under VDD (ss_hot_rlow). The servo moves only VB3. M3's current is I2 less the bleed, whose share of I2 the bias sets alone: R15 takes a current out of the bleed's replica that falls less with temperature than the sink's, and MP16 adds one at 1.98 V, so M3 keeps its overdrive cold, where the intercept needs it, and VGS3 stays low hot, where VB3 has the least room (doc/failures/52 and 53).

On the extracted core the servo's DC loop gain is 25.6 dB or more in every one of 20 samples at every corner (least at ss_hot_rlow), RFOUT stays within 7.1 mV of its set point, and the phase margin is 60.0 deg or more (CI run of 0a30364). It regulates at every crossing too (doc/crossings.md). gm2/gm3 still does not follow the 1 + Rf/Rs that the cancellation needs, because it follows temperature and supply while Rf follows the resistors: on the schematic it runs from 6.64 at ss_cold to 9.56 at ss_hot_rlow (doc/diagnostics.md). The cancellation residual of the noise bench stays at 0.40 or less in 20 samples at every corner (row cancel_mismatch_corners).

## The Verilog-A model

model/jarnic_lna.va models the LNA from RFIN to RFOUT as a two-port with an input conductance (with a pole, and the zero of Rf's coupling capacitor) and capacitance, a transconductance with two poles, output resistance and capacitance, a feedback capacitance, a cubic term and correlated input noise (doc/model.md). The model bench fits it at each corner from block runs of the core alone (its admittances, its noise and a two-tone where the IM3 slope is 3), compiles it with OpenVAF and runs it behind the source, block and pad with the detector and the mixer input on RFOUT. The model's gain at 900 MHz comes out of its equations and is compared with an .ac of the whole IP, and its intercept with the whole IP's own two-tone at the same corner.

## Control logic

jarnic_ctrl is written in SystemVerilog (rtl/jarnic_ctrl.sv). `make netlists` synthesises it with Yosys to sky130_fd_sc_hd cells on the typical Liberty (rtl/synth.tcl) and types the gate netlist out as build/jarnic_ctrl.spice (rtl/verilog_to_spice.py), which every bench of the whole IP simulates at transistor level. PD is ANDed into every select, so a high PD holds the selects and EN low even while a TSEL pin floats. The `logic` bench (tb/run_logic.py) runs two Icarus testbenches on the RTL and on the gate netlist with the kit's Verilog models. The first checks every input vector and PD rising and falling under each TSEL code. The second holds PD high from start-up while TSEL is undriven, x or z, and counts unknown outputs.

flow/run_flow.py places and routes that same gate netlist with the stock OpenROAD flow on sky130hd, with CORNERS = slow fast, then times the routed block with its parasitics at ss_100C_1v60 (the kit has no 125 C library) and at ff_n40C_1v95, one library at a time, with a 5 % derate. PD and TSEL are static pins, set by the tester or the system's power control and then held for microseconds while the bias starts and the test bus settles. So we time the decode against a virtual clock of 10 ns with 2 ns of input and 2 ns of output delay, 1 ns input edges and 50 fF on each output. Every path must then settle within 6 ns at the slow corner, a thousand times inside the test procedure's 6 us waits, while a bad mapping or placement still shows as negative slack.

## Test mode

The tester reads DUM and DET on TEST with the tone off and on, and takes the gain as G = sqrt(dV / k) / A (doc/test_procedure.md). The first reading waits 20 us after power-up, the wake_up limit. The calibration constant k = 15.894 /V in benches/calibration.sp was written by `make calibrate` from the testmode bench at tt, 27 C, -35 dBm, on commit 7c23545 with the whole IP on the extracted core. doc/testmode_budget.md splits the error into its terms at each corner.

`make testmode-mismatch JOBS=8` ran the testmode bench in 20 fixed-seed mismatch samples at tt, 27 C, at both levels, on commit 9952df9 with the whole IP on the extracted core and k = 16.426 /V, before the core revision; it was not run again on the redrawn core. It is outside CI because one run takes 6 to 9 minutes (40 runs). The worst sample reads 0.230 dB from the .ac gain (sample 19, -30 dBm) against the 2 dB limit, and the worst at -40 dBm is 0.166 dB (sample 4):

| Pin | Samples | Mean | Sigma | Worst | Worst sample |
| --- | --- | --- | --- | --- | --- |
| -40 dBm | 20 | 0.059 dB | 0.037 dB | 0.166 dB | 4 |
| -30 dBm | 20 | 0.117 dB | 0.055 dB | 0.230 dB | 19 |

Mismatch moves the pair's offset, DET_off minus DUM_off, from -63.7 to +58.4 mV over the samples, and the difference of the four readings takes it out. doc/test_procedure.md has the same table.

## Crossings

The commands of `make crossings` ran the core, its noise and both servos (extracted core) at fifteen corners, the locked ones and the crossings of slow and cold, fast and hot at low supply, both resistor corners against each process, and the two skewed processes, and those of `make crossing-iip3` ran the model bench at the six cold crossings (doc/crossings.md, trees of 7c23545 and 3a28d00). Every crossing meets every binding row. S11 at ff, 125 C, 1.62 V with high resistors, which missed in release 0.4, reads -9.60 dB, and the intercept at ff, -40 C, 1.98 V with high resistors reads -8.10 dBm on the model and -8.07 dBm on the transistors. The noise figure's least margin is at ff, 125 C, 1.98 V with high resistors, 4.17 dB. The unit benches of the blocks were run again for the bias block only. The detector constant moves up to 2 dB from tt hot and cold, where the test mode has no row.

## Package

Every bench above ties VDD and VSS to ideal sources. benches/package.sp puts the IP on one bond wire of 0.5 nH and 0.1 ohm on each rail to a decoupled board, with the pad and the mixer input on the die's ground, and the package rows (package_gain_band, package_s11_band, package_nf_900, package_rollett_k, package_rollett_delta, package_function and package_quiet) hold there at the six corners of signoff/jarnic.toml. On those wires without decoupling, the noise figure read 4.74 dB at ss_hot against 4.5 dB and K fell to -0.21, because M1's and M2's source currents return through the one VSS wire (doc/failures/41 and 43). jarnic_decap, 0.73 nF of MOS capacitor with 1 ohm in series across the die's rails, returns those currents on the die and keeps the loop with the wires below the band and damped. With it the noise figure reads 4.10 dB at ss_hot and 2.95 dB at tt on the redrawn core (CI run of 0a30364), and in release 0.4 it read 4.39 dB at ss_hot with 0.25 nH a rail, the worst of `make package-sweep` (0.25 to 1 nH at tt and ss_hot, commit 08e7218, extracted core), which was not run again. doc/package.md has the package model, every figure and what the integrator must give the macro. The macro keeps its pins.

## Run time

The CI run of 0a30364 (`bash .ci/run` in a fresh clone, empty HOME, nothing else running, 8 cores) took 33.5 minutes of wall time and 169.9 minutes of CPU time (user and system, /usr/bin/time), over the 30 minutes that CI aims at. `signoff run signoff/jarnic.toml` took 19.0 minutes for its rows and 11.5 minutes for its five faults, signoff/jarnic_core.toml under 2 minutes, and `make sim` with the layout, the extraction and the chain about a minute. The faults grew by 6 minutes against release 0.4, because bleed_sink_miscount is caught by the model's intercept, whose bench runs at six corners on the planted copy. Each bench's `minutes` in signoff/jarnic.toml is at least three times the CPU time of its slowest run, measured alone on one thread, and at least three times the longest wall time of one run in that CI run, where eight runs share the eight cores, except model, whose longest CI run took 122 s against its 6 minutes:

| Bench | CPU time, one run alone | Longest wall time in CI | minutes |
| --- | --- | --- | --- |
| testmode | 569 s (ss_cold, -30 dBm, release 0.4) | 659 s | 36 |
| model | 111 s (ss_cold, with signoff's set-up) | 122 s (ss_cold) | 6 |
| twotone | 57.4 s (tt, release 0.4) | 74 s | 4 |
| flow | | 61 s | 5 |
| chain | 35.2 s (tt, release 0.4) | 45 s | 3 |
| chain_package | 60.3 s (tt, with signoff's set-up, release 0.4) | 48 s | 4 |
| supply | 23.3 s (tt, release 0.4) | 30 s | 2 |
| startup | 5.7 s (tt, release 0.4) | 11.7 s | 2 |
| latch | | 8.1 s | 1 |
| noise, ac, servo, servo_rfout, sparam and the package ac, noise and sparam | | under 4.7 s | 1 |
| logic | | 0.4 s | 1 |

The wall times are taken from the run folders' file times. The CPU times marked release 0.4 were not measured again on the redrawn core.

## Layout

jarnic_core is drawn by one Magic script from the kit's device generators (doc/layout.md), with M2, M2C and M3 interleaved in one row, the replicas of I1 and I2 beside M1 and M2, the bleed's replica inside MB's row and its ladder among MB's degeneration units, and the PMOS mirror as a six-row common-centroid array with dummies. The core measures 529 by 305 um (1.6121e5 um2, against 1.7761e5 in release 0.4). The RF wiring reads RFIN 94, G2 228, RFOUT 141, X 54 and G3 39 fF against budgets of 80, 250, 150, 100 and 50 fF (`make extracted`). `signoff run signoff/jarnic_core.toml` judges the core alone: zero DRC errors in KLayout and Magic, an LVS match, the core bench on Magic's extracted netlist at the five corners, and two planted layout faults that LVS catches. In signoff/jarnic.toml the core has its layout too, so every whole-IP row simulates the extracted core. `make extracted` takes Magic's netlist from `signoff extract` and merges its parallel fingers (jarnic/fingers.py), which changes no figure by more than 0.02 dB and makes the whole run about five times faster (doc/failures/21-extracted-run-time.md).

![jarnic_core](doc/layout_jarnic_core.png)

## Tools and commands

The project needs the open flow of this machine kind (ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, OpenVAF, the sky130A kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The Python measurement package uses numpy, scipy, scikit-rf, spicelib (whose RawRead reads the raw files) and matplotlib, which `make` installs into build/venv.

| Command | What it does |
| --- | --- |
| `make sim` | sets up the Python environment, netlists the schematics and the logic, draws and extracts the core, and runs the main job: the whole chain at typical from power-up with -30 dBm at 900 MHz |
| `make check` | the same set-up, then the tests (pytest) and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws jarnic_core in Magic into build/layout/jarnic_core.gds and redraws doc/layout_jarnic_core.png |
| `make extracted` | extracts the drawn core and merges its parallel fingers into build/extracted/jarnic_core.merged.spice |
| `make datasheet RUN="the CI run of COMMIT"` | the datasheet's table and curves from build/signoff/jarnic of a whole run |
| `make diagnostics` | device figures of the schematic at every corner and in 20 samples (outside CI), recorded in doc/diagnostics.md |
| `make calibrate` | the one-point test-mode calibration at tt, -35 dBm (outside CI), written to benches/calibration.sp |
| `make testmode-budget` | the test-mode error split into its terms at tt, ss_cold and ff_hot (outside CI), recorded in doc/testmode_budget.md |
| `make testmode-mismatch` | the testmode bench in 20 mismatch samples at tt, both levels (outside CI), recorded in doc/test_procedure.md |
| `make crossings` | the core's ac, noise and servo benches and each block's unit bench at fifteen crossings of the specification's ranges (outside CI), recorded in doc/crossings.md |
| `make crossing-iip3` | the model bench at the six cold crossings (outside CI), recorded in doc/crossings.md |
| `make package-sweep` | the package benches at tt and ss_hot with 0.25, 0.5 and 1 nH a rail (outside CI), recorded in doc/package.md |

`bash .ci/run` installs what the machine lacks, prints the pending list and runs the two commands above as a user would on a fresh clone, `make sim` and then `make check`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | xschem leaf cells with their symbols (jarnic_lna, jarnic_bias, jarnic_det, jarnic_tbus, jarnic_pins, jarnic_decap), jarnic_core.spice and jarnic.spice (the top) |
| rtl/ | jarnic_ctrl.sv, its Yosys script and the generator of its SPICE netlist |
| tb/ | the Icarus testbenches of the control logic and their runner |
| flow/ | the OpenROAD flow configuration, constraints and timing script of jarnic_ctrl |
| model/ | the Verilog-A model of the LNA |
| benches/ | the signoff benches (ngspice decks sharing benches/env.sp, and the command benches model.py and servo_rfout.py), the diagnostic deck benches/diag.sp with the wiring budget of benches/wires.sp, the core bench benches/core.sp, the generated calibration benches/calibration.sp, the package decks on benches/package.sp and benches/env_package.sp, and benches/unit/ with each block's own decks |
| jarnic/ | the measurement package (raw files, Touchstone, Rollett factor, tone gain, two-tone intercept, model fit, loop break, log check, test-mode terms and calibration, the finger merge of the extracted netlist, the datasheet), tests in tests/ |
| layout/ | the Magic script that draws jarnic_core, and the script of its picture |
| crossings/ | the crossing corners (a configuration that includes signoff/jarnic.toml) and the runner of the unit benches |
| signoff/ | jarnic.toml and jarnic_core.toml, the locked limits they include, and the pending list |
| doc/ | datasheet.md with its curves, test_procedure.md, model.md, design_review.rst, layout.md, diagnostics.md, crossings.md, testmode_budget.md and the design failures in doc/failures/ |
