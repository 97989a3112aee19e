# Jarnic datasheet

Jarnic is a wideband noise-cancelling low-noise amplifier for the 433, 868 and 915 MHz bands, delivered as a SKY130 hard macro. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C, matches a 50 ohm source from 0.3 to 0.96 GHz without tuning, and drives an on-chip mixer input of 150 fF. A production test mode lets a tester read the gain at 900 MHz as a DC level on one pin.

The matching stage is a common-source transistor with resistive shunt feedback. An auxiliary common-source stage and a source follower sense the input and the matching stage's drain and add them at RFOUT, so the channel noise of the matching transistor cancels while the signal adds (C. Enz, "Low-power Radio Design for the IoT, 8. Low Noise Amplifiers", section "Wide-band (WB) LNA with Noise Cancellation"). A constant-gm bias holds the transconductances over temperature.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | input | RF input through an off-chip 100 pF DC block; sits at the M1 gate bias (0.83 to 0.91 V, startup bench in the CI run of 9952df9, extracted core) |
| RFOUT | output | RF output to the on-chip mixer input, 150 fF |
| TEST | output | test bus: DET, DUM or VREP, high impedance otherwise |
| PD | input | power-down, active high, overrides TSEL; pulled up inside, so an open pin powers the part down |
| TSEL1, TSEL0 | input | test select: 00 normal, 01 DET, 10 DUM, 11 VREP; pulled down inside, so open pins read 00 |

PD, TSEL1 and TSEL0 are static pins. The control logic that decodes them is synthesised from SystemVerilog into sky130_fd_sc_hd cells, and every simulation of the IP runs that netlist at transistor level.

Each static pin has a default, so none needs a tie-off. A PMOS of 0.5/20 um pulls PD up to VDD and three NMOS of 0.5/20 um in series pull each TSEL pin down to VSS. A driver that holds PD low sinks 0.35 to 0.98 uA from the pull-up, and one that holds a TSEL pin high sources 0.98 to 1.17 uA into its pull-down (an ngspice .op of the pull devices alone at tt, ss_cold and ff_hot, schematic, on the tree of 331a80f), so a driver must hold those currents within its logic levels. These ranges cover tt, ss_cold and ff_hot only, and a fast, cold part draws more, so they are no bound for a pin driven or tied through a large resistor. With every pin open (1 Gohm to mid-rail), the part sits in power-down, and with TSEL open it runs in normal mode with TEST off (under 0.16 mV on the tester's 1 Mohm at every corner, row test_tsel_open in the CI run of 42b1c37, extracted core).

## Modes

| PD | TSEL | Mode | Supply current | TEST |
| --- | --- | --- | --- | --- |
| 1 | xx | power-down | 8.4 nA at tt, 27 C; 330 nA at ss, 1.62 V, 125 C; 6.9 uA at ff, 1.98 V, 125 C | high impedance |
| 0 | 00 | normal | 10.2 mA at tt, 1.8 V, 27 C | high impedance |
| 0 | 01 | detector | normal plus the detector | DET |
| 0 | 10 | dummy | normal plus the detector | DUM |
| 0 | 11 | replica | normal | VREP |

The supply currents come from the supply bench (benches/supply.sp) on the extracted core in the CI run of 42b1c37. Normal mode is read 20 us after PD falls. Power-down is read 40 us after the supply ramps with PD high, and again 50 us after PD rises from normal mode, from the detector mode and from the replica mode. Clamps hold every node that could keep a charge in power-down (VB3, the servo OTA's NE and ISRV, SOUT), so the current is the same from every state: the four readings agree within 0.07 nA at tt (8.36 to 8.43 nA) and within 0.26 nA at ss_cold, where the ramp gives 1.08 nA (row pd_entry). The power-down current is off-state leakage, which grows steeply with temperature at the fast corner.

The LNA wakes within 11.9 us of PD falling over the corners and 20 mismatch samples, after the supply ramp and after 10 us of power-down entered from normal mode alike (row wake_up, worst at ss_cold, CI run of 42b1c37, extracted core).

## Package and ground

The macro is specified on one bond wire of 0.25 to 1 nH and about 0.1 ohm on each of VDD and VSS to a board supply decoupled at the pin, with the RF source and its DC block on the board's ground and the mixer input returning to the macro's VSS on the die. VSS must be the macro's own wire. A damped 0.73 nF decoupling capacitor across VDD and VSS is part of the macro. doc/package.md gives the package rows at every corner and the sweep of the inductance.

## Electrical characteristics

Each row is held by `signoff run signoff/jarnic.toml` at the five corners of the specification (tt 1.8 V 27 C, ss 1.62 V at -40 and 125 C, ff 1.98 V at -40 and 125 C) and at the project's crossing ss_hot_rlow (ss, 1.62 V, 125 C, low resistors). "Extracted core" means the whole IP with jarnic_core extracted from its layout (Magic's netlist with its parallel fingers merged) and the detector, the test bus and the control logic as transistor schematics. "Model" means the Verilog-A model fitted at that corner from block runs of the extracted core. The rows named in the specification come first, then the project's own. The testmode and testmode_crossing rows run at 27 C with each corner's process, supply and passives, so their cells under ss_cold, ff_hot and ss_hot_rlow are figures at 27 C, not at those corners' temperatures.

<!-- begin electrical table: generated by python3 -m jarnic.datasheet (make datasheet); do not edit -->
Figures from the CI run of 0a30364. A cell holds the worst value at that corner, over its temperatures and mismatch samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_rlow | Status | From |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain_band | ≥ 14 dB | 18.42 | 17.55 | 17.67 | 18.31 | 18.04 | 17.82 | met | extracted core |
| nf_900 | ≤ 4.5 dB | 2.956 | 2.781 | 4.094 | 2.188 | 3.582 | 3.781 | met | extracted core |
| s11_band | ≤ -9 dB | -12.17 | -11 | -10.77 | -12.18 | -11.62 | -11.57 | met | extracted core |
| gain_900 | ≥ 14 dB | 18.25 | 17.71 |  |  | 18.15 |  | met | extracted core |
| gain_900_ceiling | ≤ 60 dB | 18.56 | 18 |  |  | 18.44 |  | met (stretch) | extracted core |
| iip3 | ≥ -10 dBm | -6.37 | -6.561 | -8.551 | -6.013 | -3.863 | -8.559 | met | model |
| testmode | ≤ 2 dB | 0.1105 | 0.9012 |  |  | 0.9802 |  | met | extracted core |
| idd | ≤ 11 mA | 10.05 |  |  |  |  |  | met | extracted core |
| nf_mismatch | ≤ 4.5 dB | 2.988 |  |  |  |  |  | met | extracted core |
| gain_mismatch | ≥ 14 dB | 18.21 |  |  |  |  |  | met | extracted core |
| function_tt | ≥ 14 dB | 18.48 |  |  |  |  |  | met | extracted core |
| function | ≥ 14 dB | 18.48 | 17.59 | 17.72 | 18.34 | 18.08 | 17.82 | met | extracted core |
| rollett_k | ≥ 1 | 2.514 | 2.948 | 2.604 | 2.424 | 2.32 | 2.443 | met | extracted core |
| rollett_delta | ≤ 1 | 0.8486 | 0.8542 | 0.8716 | 0.8141 | 0.8283 | 0.86 | met | extracted core |
| servo_pm | ≥ 45 deg | 75.98 | 73.1 | 75.61 | 77.8 | 79.11 | 79.61 | met | extracted core |
| startup | ≥ 0.95 | 1 | 1 | 0.9999 | 1 | 1 | 1 | met | extracted core |
| model_gain | ≤ 0.5 dB | 0.04949 | 0.05372 | 0.0315 | 0.06321 | 0.05305 | 0.03649 | met | model |
| logic_bench | ≤ 0 | 0 |  |  |  |  |  | met | RTL and gates |
| logic_reset | ≤ 0 | 0 |  |  |  |  |  | met | RTL and gates |
| flow_slack_slow | ≥ 0 ns | 3.171 |  |  |  |  |  | met | routed logic |
| flow_slack_fast | ≥ 0 ns | 4.497 |  |  |  |  |  | met | routed logic |
| flow_violations | ≤ 0 | 0 |  |  |  |  |  | met | routed logic |
| nf_900_stretch | ≤ 3 dB | 2.956 |  |  |  |  |  | met (stretch) | extracted core |
| s11_band_stretch | ≤ -12 dB | -12.17 |  |  |  |  |  | met (stretch) | extracted core |
| pd_entry | ≤ 1 | 0.1328 | 0.375 | 0.006125 | 0.279 | 0.0008592 | 0.005442 | met | extracted core |
| pins_open_pd | ≤ 1 | 0.002085 | 0.0008428 | 0.005099 | 0.002787 | 7.851e-05 | 0.004337 | met | extracted core |
| tsel_open_pd | ≤ 1 | 0.0006757 | 0.000302 | 3.164e-05 | 0.000469 | 1.466e-06 | 3.152e-05 | met | extracted core |
| tsel_open_normal | ≤ 1 uA | 0 | 0 | 0 | 0 | 0 | 1.819e-12 | met | extracted core |
| test_tsel_open | ≤ 1 mV | 0.1301 | 0.1237 | 0.1437 | 0.1286 | 0.1567 | 0.1441 | met | extracted core |
| vrep_on_test | ≤ 15 mV | 0.6478 | 3.468 | 1.122 | 0.4896 | 0.5451 | 1.214 | met | extracted core |
| s11_crossing | ≤ -9 dB |  |  |  |  |  | -11.57 | met | extracted core |
| testmode_crossing | ≤ 2 dB |  |  |  |  |  | 1.257 | met | extracted core |
| idd_spread | ≤ 0.05 | 0.01562 |  |  |  |  |  | met | extracted core |
| cancel_mismatch | ≤ 0.45 | 0.3043 |  |  |  |  |  | met | extracted core |
| rfout_cascode_room | ≥ 0.22 V | 0.2968 | 0.2858 | 0.2585 | 0.3366 | 0.2956 | 0.2516 | met | extracted core |
| cancel_mismatch_corners | ≤ 0.45 | 0.3043 | 0.4038 | 0.3322 | 0.2507 | 0.239 | 0.2195 | met | extracted core |
| nf_mismatch_corners | ≤ 4.2 dB | 2.988 | 2.867 | 4.146 | 2.248 | 3.638 | 3.85 | met | extracted core |
| gain_mismatch_corners | ≥ 14 dB | 18.21 | 17.33 | 17.52 | 18.05 | 17.87 | 17.72 | met | extracted core |
| servo_pm_mismatch | ≥ 45 deg | 75.69 | 72.89 | 75.4 | 77.5 | 78.79 | 79.21 | met | extracted core |
| rfout_servo_pm | ≥ 45 deg | 62.75 | 60.65 | 63.62 | 62.81 | 63.61 | 65.34 | met | extracted core |
| rfout_servo_pm_mismatch | ≥ 45 deg | 62.31 | 60.05 | 63.12 | 62.44 | 63.42 | 64.19 | met | extracted core |
| rfout_servo_gain_mismatch | ≥ 20 dB | 47.98 | 46.24 | 39.08 | 50 | 46.9 | 25.63 | met | extracted core |
| rfout_servo_error_mismatch | ≤ 10 mV | 4.131 | 5.059 | 5.182 | 3.734 | 4.227 | 7.122 | met | extracted core |
| startup_mismatch | ≥ 0.95 | 1 | 1 | 0.9998 | 0.9999 | 1 | 1 | met | extracted core |
| wake_up | ≤ 20 us | 9.032 | 10.43 | 10.33 | 7.893 | 7.796 | 5.83 | met | extracted core |
| latch_start | ≤ 10 mV | 0.0006431 | 4.593e-05 | 4.913e-05 | 4.924e-05 | 0.0007427 | 0.000297 | met | extracted core |
| iip3_transistors | ≥ -10 dBm | -6.335 | -6.529 | -8.517 | -6.012 | -3.876 | -8.545 | met | extracted core |
| iip3_model_agreement | ≤ 1 dB | 0.03464 | 0.03122 | 0.03387 | 0.0009855 | 0.0126 | 0.01401 | met | model |
| package_gain_band | ≥ 14 dB | 18.43 | 17.57 | 17.68 | 18.32 | 18.06 | 17.82 | met | extracted core |
| package_s11_band | ≤ -9 dB | -12.33 | -11.04 | -10.81 | -12.49 | -11.87 | -11.71 | met | extracted core |
| package_nf_900 | ≤ 4.5 dB | 2.948 | 2.794 | 4.099 | 2.176 | 3.57 | 3.761 | met | extracted core |
| package_rollett_k | ≥ 1 | 3.985 | 4.911 | 3.965 | 3.998 | 3.711 | 3.623 | met | extracted core |
| package_rollett_delta | ≤ 1 | 0.8213 | 0.8257 | 0.8417 | 0.8138 | 0.8043 | 0.8323 | met | extracted core |
| package_function | ≥ 14 dB | 18.49 | 17.6 | 17.73 | 18.35 | 18.09 | 17.82 | met | extracted core |
| package_nf_mismatch | ≤ 4.5 dB |  |  | 4.158 |  |  |  | met | extracted core |
| package_quiet | ≤ 1 mV | 3.098e-07 | 3.095e-06 | 9.871e-06 | 4.624e-09 | 3.431e-09 | 3.776e-09 | met | extracted core |
<!-- end electrical table -->

## Test procedure

The tester powers the part up in test mode, waits 20 us, applies 900 MHz at -40 and -30 dBm through a 50 ohm source, reads DUM and DET on TEST with the tone off and on, and computes the gain as G = sqrt(dV / k) / A with the calibration constant k = 15.894 /V. A part passes when G lies between 16.0 and 20.6 dB at both levels. In the CI run of 0a30364 the test-mode gain read within 0.98 dB of the .ac gain at tt, ss_cold and ff_hot and within 1.26 dB at ss_hot_rlow, each at 27 C with that corner's process, supply and passives (extracted core). The test mode is specified at 27 C only, and it reads further off hot and cold, where the detector constant moves away from its value at tt (doc/crossings.md). These figures come from a noiseless transient, while a single reading at -40 dBm also carries the detector's own low-frequency noise, so the tester repeats the readings and averages them. doc/test_procedure.md gives the steps, waits, error budget and the mismatch run.

## Curves

The curves are drawn by `make datasheet` from the run folder of the same CI run as the table (the CI run of 9952df9). Gain, S11, noise figure and the solid two-tone lines are the whole IP with the extracted core at each corner; the dotted two-tone lines are the Verilog-A model fitted at that corner.

![Gain against frequency](datasheet_gain.png)

![S11 against frequency](datasheet_s11.png)

![Noise figure against frequency](datasheet_nf.png)

![Two tones, transistors and model](datasheet_two_tone.png)

## Layout

jarnic_core is drawn in Magic from the kit's device generators (doc/layout.md). It passes DRC in KLayout and Magic and LVS in Netgen.

![jarnic_core layout](layout_jarnic_core.png)
