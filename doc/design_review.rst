Design review
=============

The plan was reviewed before design work began, and each finding below was checked against the plan
and fixed there. The table keeps the failing case, its severity, the fix, and the test or run that
covers it, with the release in which that test comes. Severity is the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, release
   * - DR1
     - Rf is AC-coupled, so node X has no DC path. With a current-source load, X is set by a current
       balance into R_X and drifts until M2 leaves saturation.
     - serious
     - A slow servo (PMOS pair with split tails and a degeneration resistor, 10.8 pF dominant pole)
       compares the low-passed RFOUT with VREF and drives the gate of the PMOS load. In 0.2 it
       senses X instead (RV1).
     - Row servo_pm from the servo bench (0.1). The ac bench prints the core's node voltages at
       every corner (0.1). Mismatch rows show RFOUT held in every sample (0.2).
   * - DR2
     - With gm2/gm3 near 7 and one current, M3 needs an overdrive above 1 V, which puts X above VDD.
       ss_hot sets the stack, and the -30 dBm swing exceeds the margin.
     - serious
     - A degenerated PMOS bleed carries about 77 % of I2 into RFOUT. M3 is an nfet_01v8_lvt. Its
       body went on RFOUT in the plan, but the drawn M3 shares the grounded p-well of the M2 row, so
       VGS3 carries the body effect (RV13).
     - Chain and ac benches at ss_hot and ss_cold (CI from 0.1). The crossing runs before the
       corners close (0.2).
   * - DR3
     - The M2 width is held by the input capacitance, so gm2 and the auxiliary noise term miss the
       budget, and NF reaches 4.5 dB at ss_hot.
     - serious
     - A cascode on M2. gamma was measured before sizing (1.69 at the M2 bias, benches/gamma.sp),
       (schematic, `signoff sim signoff/jarnic.toml gamma --corner tt`), which is higher than the plan's 1, so M2 runs at 86 mS and its coupling capacitor is 10.8 pF.
     - Rows nf_900 and nf_mismatch (0.1). The gamma run now sits in benches/diag.sp, at M2's own
       bias at every corner (0.2, RV3).
   * - DR4
     - The bias current moves about 3 times between ss_cold and ff_hot, and R_X and the RFOUT
       conductance move with it, for a 3.9 dB gain spread.
     - serious
     - Cascode on M1, L = 0.35 in the load, L = 1 in the bleed, cascode on M2.
     - Rows gain_900 and gain_900_ceiling with their temperature sweep, and the spread goal (0.1).
   * - DR5
     - A 1 nF DC block with R_B of 5 kohm settles in 23 to 32 us, and the start-up row passes while
       the LNA is still settling.
     - serious
     - Every bench uses a 100 pF block. Chain and supply measure after settling. The startup bench
       checks RFIN and RFOUT within 10 mV.
     - Rows startup, function_tt and function (0.1). The startup bench prints RFIN and RFOUT
       errors (0.1).
   * - DR6
     - Eleven power-up transients at 900 MHz can take 26 to 96 minutes on 8 cores.
     - serious
     - A chain run lasts 14 us. Testmode takes its RF-off readings with no tone. Each bench's wall
       time at tt is recorded and given to signoff as its minutes.
     - Wall time of the whole signoff run, recorded in the README (0.1).
   * - DR7
     - The start-up row can pass with no start-up branch (a ramp from zero starts the loop, a short
       PD pulse leaves the gates charged, a transient operating point is itself a start-up).
     - serious
     - EN forces the dead state. The startup bench holds PD high through the ramp, fails unless
       iref is below 1 %, and takes its reference from an .op with .nodeset.
     - Row startup (0.1). The planted fault that removes the start-up device (0.2).
   * - DR8
     - An ngspice port source keeps its 50 ohm at DC, so port 2 on RFOUT moves the bias.
     - serious
     - Both ports are DC-blocked, and the sparam bench prints the RFOUT operating point.
     - Rows rollett_k and rollett_delta, and rfout_op_v beside the ac bench's (0.1).
   * - DR9
     - Rin = (Rf + R_X)/(1 + gm1 R_X) lies above 1/gm1, so sizing by 1/gm1 = Rs leaves S11 near
       -8 dB at ss_hot.
     - serious
     - gm1 is sized by gm1 = 1/Rs + (Rf - Rs)/(Rs R_X), about 24 mS.
     - Rows s11_band and s11_band_stretch (0.1).
   * - DR10
     - The test-mode budget went wholly to the detector constant, and a 2 mV detector loses about
       1 dB to four readings at 0.1 mV.
     - serious
     - The detector gives about 10 mV at -40 dBm, with res_high_po loads and IDET bias so that k
       follows the corners. The budget is split between match, k, square law and readings.
     - Row testmode at -40 and -30 dBm (0.1, met after calibration in 0.3). A mismatch run of the
       testmode bench (0.3).
   * - DR11
     - All of M2's signal current flows through M3, so IIP3 is about 0.3 Vov3, and -10 dBm needs
       more overdrive than the ss_hot stack allows.
     - serious
     - M3 is an nfet_01v8_lvt, which frees about 0.1 V of the stack. Its body is on VSS, not on
       RFOUT as the plan had it (RV13). In 0.2 M3's gate is AC-coupled and RFOUT sits higher (RV1,
       RV10).
     - A transistor two-tone of the core at ss_cold and ss_hot (0.2). Row iip3 on the model (0.3).

Cases from a second review of the plan
--------------------------------------

Two more cases were found by reading the plan, without simulation. Each was then run on the
schematic, and both held. The figures below are from the schematic, in the whole `signoff run`
of `bash .ci/run`.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, release
   * - R2-1
     - The stack was budgeted at ss_hot with high resistors, which lower the overdrives. Slow
       transistors at 125 C and 1.62 V with low resistors need more of the supply. On the
       schematic the ac bench there gives 0.10 V across the load and S11 of -3.3 dB.
     - serious
     - Not fixed yet. The same loss of headroom fails S11 at ss_hot (doc/failures/07-ss-hot-headroom.md).
     - Corner ss_hot_rlow in signoff/jarnic.toml, on which every row runs, and the row
       s11_crossing (0.1, pending).
   * - R2-2
     - No bench selected TSEL = 11, so VREP could reach TEST dead or miswired while every row
       passed.
     - moderate
     - The startup bench sets TSEL = 11 after settling and compares TEST, with the tester load,
       with RFIN. It reads 0.7 mV at tt and 9.3 mV at ss_cold.
     - Row vrep_on_test, at most 15 mV at every corner (0.1).

Review of release 0.1
---------------------

Release 0.1 was read as a whole, with its runs, before the corners were closed. Figures in the fix
column are from the schematic, in the `signoff run` of `bash .ci/run` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - RV1
     - At ss_hot the load keeps 0.32 V (S11 -8.6 dB), at ss_hot_rlow 0.10 V (-3.3 dB), because X
       sits at RFOUT plus VGS3 and RFOUT follows I R.
     - serious
     - M3's gate is AC-coupled from X. One servo holds X at VDD/2, another holds RFOUT at 4/3 VREF
       through M3's gate bias. M2, M2C and M3 are one lvt type (doc/failures/16-stack-redesign.md).
     - Rows s11_band and s11_crossing. `make diagnostics` prints every saturation margin at each
       corner and in 20 samples (doc/diagnostics.md).
   * - RV2
     - Supply current spans 6.5 to 10.2 mA in 20 samples at tt (sigma/mean 15 %).
     - serious
     - Long beta-multiplier pair, replicas of 4 and 16 fingers, 2/4 mirror units
       (doc/failures/13-bias-mismatch.md). The bias cut of 2d7d3f9 took the replicas to 2
       and 6 fingers and MN1 to 2 fingers, and idd_spread still holds (doc/failures/61-bias-budget.md).
     - Row idd_spread (sigma/mean at most 5 %).
   * - RV3
     - The noise formula took gamma = 1.30 while the gamma run gave 1.69.
     - moderate
     - The diagnostic bench measures gamma on one M2 finger at M2's own bias, at the same corner,
       and puts it into the formula.
     - benches/diag.sp, by `make diagnostics`.
   * - RV4
     - The servo bench drove LG from an ideal source and dropped the load gate's capacitance from SOUT.
     - moderate
     - Middlebrook's two injections at the SOUT-LG junction (doc/failures/15-servo-loop-measurement.md).
     - Row servo_pm at every corner.
   * - RV5
     - The test bus has a dead band at ss, 1.62 V, -40 C (33 kohm into the tester).
     - serious
     - Each channel is a T switch of two lvt transmission gates with a grounded middle node
       (doc/failures/14-test-bus-leakage.md).
     - The startup bench prints bus_resistance_ohm at every corner.
   * - RV6
     - jarnic_lna.sch joins its symbols by labels only.
     - minor
     - Redrawn in signal flow with wires, RFIN on the left and RFOUT on the right, typed out by
       cells/gen_jarnic_lna.py. Labels remain for the rails and the bias nets from the ports.
     - Its netlist equals the one before, device for device; LVS of jarnic_core matches it.
   * - RV7
     - The crossings of the specification's ranges were never run outside CI.
     - serious
     - `make crossings` runs the core and the servo on the extracted core and every unit bench at
       fifteen corners (doc/crossings.md). S11 at ff, 125 C, 1.62 V with high resistors misses by
       0.26 dB (extracted) after five attempts (doc/failures/22-crossing-match.md) and stays a listed miss.
     - make crossings, outside CI (signoff/pending, crossing_s11_fast).
   * - RV8
     - In mismatch at ss_cold the servo margin fell to 41 degrees and four samples missed start-up.
       From the latched state one sample cycled for good.
     - serious
     - The servo now senses X, not RFOUT, so the latch of doc/failures/03 (RFOUT high, M3 off) no
       longer holds X low. Own rows with 20 samples at every corner.
     - Rows servo_pm_mismatch and startup_mismatch, and row latch_start with bench latch, which
       starts the whole IP from the latched state.
   * - RV9
     - On a quiet machine every chain and testmode run hit its time limit.
     - serious
     - The tone starts after settling, with no maximum step and trtol = 1 (doc/failures/19-chain-step.md).
       Each bench's minutes is at least three times its CPU time at tt.
     - The whole `signoff run`, timed in the README.
   * - RV10
     - The transistor two-tone gave -12.4 dBm at tt and -14.2 dBm at ss_cold.
     - serious
     - M2's cascode was clipping on the two-tone peaks. RFOUT now sits higher
       (doc/failures/17-intercept-cascode.md).
     - Bench twotone and row iip3_transistors at every corner.
   * - RV11
     - The noise bench probed devices by name, which fails on an extracted netlist.
     - serious
     - Row benches use nets only. The cancellation is read as RFOUT over X for a current injected
       at X. Device figures moved to benches/diag.sp. The inner nets that benches probe are named
       at jarnic_core's level, so the extracted netlist keeps them.
     - Every row of signoff/jarnic.toml now runs on the extracted core (doc/layout.md).
   * - RV12
     - The testmode row stood 0.03 dB from its limit at ss_cold.
     - serious
     - The error is split into six terms at each corner and level (doc/testmode_budget.md). On the
       extracted core the bench had taken too few steps a cycle (doc/failures/23-testmode-time-step.md).
       The one-point calibration at typical came forward (make calibrate, benches/calibration.sp).
     - Row testmode; make testmode-budget.

Review of the extracted release 0.2
-----------------------------------

Release 0.2 was read by a reviewer who had not designed or drawn it, with the CI run of 6ffe412 and
runs of the project's benches on the extracted core (`signoff sim signoff/jarnic.toml BENCH --corner C
--samples 0`) and on the schematic, plus throw-away decks built from those run folders: the operating
points at the worst corners, the power-up waveforms of the chain and startup benches, the chain's
spectrum at -30 dBm, the extracted net capacitances and the placement of the layout. The chain showed
no clipping (H2 -34 to -51 dBc, H3 -41.5 to -46 dBc, peaks within 3.5 mV of each other), and the X
servo's offset spread in 20 samples (sigma of X 15 to 51 mV) leaves every device in saturation. Not
run in that review: sparam, supply, latch and noise benches of its own, DRC and LVS, and the RFOUT
loop in mismatch. ESD is outside the IP, but the pad ring's protection must fit the 0.5 pF pad
estimate, against which S11 at ss_hot has 0.75 dB of margin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, release
   * - RV13
     - The RFOUT servo runs out of range at the slow hot corners. With the loop broken at VB3 and
       the X servo closed, the DC loop gain is 30.9 dB at tt, 33.1 dB at ss_cold, 4.2 dB at ss_hot
       and -12.6 dB at ss_hot_rlow (extracted). VB3 sits 147 and 73 mV under VDD there, above the
       VDD - 0.15 V that the OTA reaches, so RFOUT is 30 mV low at ss_hot and 128 mV low at
       ss_hot_rlow (0.559 V against 0.688 V), which leaves M2C 0.109 V over saturation (schematic
       diag). VGS3 is 0.98 V there, because M3's body is on VSS and not on RFOUT as DR2 and DR11
       had it; the body tie costs 72 mV of the 128 mV (schematic).
     - serious
     - Mended in the core revision (doc/failures/52-rfout-servo-in-range.md), with M3's body kept on
       VSS. VREF is I R plus a share of VDD, so the set point rises less with the overdrive and lands
       near M2C's need at ss_hot_rlow. The OTA's pair and mirrors are larger and its output mirror
       runs near weak inversion. The bleed's replica is drawn in MB's own 5p73 units, and R15 makes
       the bleed's share of I2 rise with temperature, which lowers VGS3 hot and keeps M3's overdrive
       cold. On the extracted core the loop keeps 25.6 dB in the worst of 20 samples (ss_hot_rlow)
       and RFOUT stays within 7.1 mV of its set point in every sample at every corner, with a phase
       margin of 60.0 deg or more; every crossing of `make crossings` regulates too (doc/crossings.md).
       The VB2 replica stays on 16 fingers for that room (doc/failures/53).
     - Own rows rfout_servo_pm and rfout_servo_pm_mismatch at every corner, rfout_servo_gain_mismatch,
       rfout_servo_error_mismatch, rfout_cascode_room and cancel_mismatch_corners (core revision).
   * - RV14
     - The stability of the RFOUT servo was shown nowhere. benches/servo.sp called itself the RFOUT
       servo's loop but breaks the X servo at SOUT-LG, and row servo_pm covers only that loop.
       Measured at VB3 the RFOUT loop had 88 to 90 degrees at tt, ss_cold, ff_cold and ff_hot and
       126 degrees at ss_hot.
     - minor
     - Bench servo_rfout breaks the RFOUT loop at VB3 in a copy of whatever netlist the run gives,
       schematic or extracted, with Middlebrook's two injections. benches/servo.sp names the X servo.
     - Own rows rfout_servo_pm and rfout_servo_pm_mismatch (0.3).
   * - RV15
     - After PD falls the LNA took 8.8 us at tt and up to 10.8 us at ss_cold and ss_hot to settle
       within 10 mV, against the 5 us of the plan. XMPD holds SOUT at VDD in power-down, and the X
       servo slews it down through CCOMP at about 0.19 V/us. The chain's tone started at 13 us
       while RFOUT still rose by 4.3 mV/us at ss_hot, so "measured after the LNA has settled" did
       not hold there.
     - minor
     - The wake-up time is a figure with an own row, and the datasheet states it. The chain's tone
       now starts at 20 us, where RFOUT drifts by 0.06 mV at ss_cold. Parking SOUT near its
       operating level in power-down would shorten the wake-up and is left for a later release.
     - Own row wake_up (20 us, 20 samples at every corner); row function with rfout_drift_mv (0.3).
   * - RV16
     - The CI report labels every whole-IP figure "schematic" (spec/table.md and the netlist
       column of values.csv), while every run includes jarnic_core as extracted by the project.
     - minor
     - The labels are signoff's, so the item stands in signoff/pending with a reason that starts
       with 'tool:'. The README and the datasheet mark each figure as extracted core or model.
     - Each run folder's cells.spice names the extracted core (0.3).
   * - RV17
     - The mirrors that set the LNA currents are not matched in the layout. MN7/MN8 (the replica
       that sets I2) and MN23/MN24 (I1) sit 138 um below the M2 and M1 rows that they mirror, and
       the PMOS mirror of pbias has no common centroid. The kit's mismatch model has no gradient,
       so no row in samples can see it; with gm/ID of M2 near 13 /V, 1 mV across that distance
       moves I2 by about 1.3 %.
     - note
     - Mended in the core revision. The replicas of I1 and I2 sit in the RF row beside M1 and M2,
       with their finger and orientation, 22.7 and 2.2 um from their centroids. MP10 sits between
       the halves of MB with MB's finger, and the bleed's ladder is cut from MB's own 5p73 units.
       The PMOS mirror is a six-row common-centroid array with dummies. doc/layout.md gives each
       group's centroid and what 1 mV per 100 um costs (0.24 % of I1 at most among the replicas,
       0.87 % of VREF for the one-finger MP7).
     - LVS in signoff/jarnic_core.toml; the planted layout fault layout_mirror_dummy_on_pbias
       (core revision).
   * - RV18
     - Row testmode did not run at ss_hot_rlow. There (27 C) the bench reads 1.19 dB at both
       levels, above the 0.99 dB worst of the locked corners, with the detector term at -1.36 dB.
     - note
     - Own row testmode_crossing at ss_hot_rlow, 27 C, both levels.
     - Row testmode_crossing (0.3).
   * - RV19
     - The detector is not wholly off in normal mode. IDET flows through its diode, 14.9 uA at
       ss_hot_rlow with DET_EN low (schematic), while the plan's budget leaves it out.
     - note
     - Accepted. It is 0.15 % of the supply current, and the idd row measures the whole IP with it.
     - Row idd.
   * - RV20
     - The README's main command failed on a fresh clone. `make sim` stopped with "there is no file
       build/extracted/jarnic_core.merged.spice", because the sim target did not build the
       extracted core, and CI only ran `make check`.
     - serious
     - The sim target depends on the extracted core, and .ci/run runs the README's two commands in
       order, `make sim` and then `make check` (doc/failures/51).
     - Every CI run, from a fresh clone (0.4).
   * - RV21
     - Power-down entered from normal mode left M3's gate bias charged. With the whole IP on the
       extracted core, 20 us of normal mode and then PD high, the supply drew 8.3 uA 25 us after
       PD and 8.05 uA 375 us after it at tt, and 17.5 uA at ff_hot, against 8.5 nA from a run
       that starts in power-down. VB3 had no path with the RFOUT servo off.
     - serious
     - An NMOS clamps VB3 to VSS in power-down (MVB3), and two PMOS pull the servo OTA's NE and
       ISRV to VDD, so that the output PMOS carries no subthreshold current into the clamp
       (doc/failures/49). Every node of the core, detector, bus and logic was compared between the
       two entries at tt and ss_cold. The wake-up is taken after the ramp and after 10 us of
       power-down entered from normal mode.
     - Own row pd_entry at every corner (the supply bench enters power-down from the ramp, from
       normal mode and from the detector and replica modes). Row wake_up takes the longer wake-up
       of the two, in 20 samples at every corner. Fault vb3_clamp_removed fails pd_entry (0.4).
   * - RV22
     - Every bench tied VDD and VSS to ideal sources. With 0.5 nH and 0.1 ohm in each rail to a
       decoupled board and no on-chip decoupling, NF at 900 MHz read 4.74 dB at ss_hot (limit
       4.5 dB) and 3.52 dB at tt against 3.12 dB. M1's and M2's source currents return through
       one VSS wire.
     - serious
     - A package environment (benches/package.sp, benches/env_package.sp) with the source, block
       and tester on the board and the pad, the mixer input and the readings on the die's ground.
       The VSS wire costs nearly all of the noise figure, and the die's own rail capacitance
       also rings with the wires near 2.6 GHz, where K fell to -0.21 (doc/failures/41, 43). A
       leaf cell, jarnic_decap, puts 0.73 nF of MOS capacitor with 1 ohm of poly in series across
       the die's rails, so the loop with the wires resonates at 132 to 264 MHz, below the band,
       with a Q of 0.7 to 1.4 (doc/failures/42). A second ground pin and parallel VSS wires were
       weighed and left (doc/package.md). The macro keeps its pins.
     - Own rows package_gain_band, package_s11_band, package_nf_900, package_rollett_k,
       package_rollett_delta, package_function and package_quiet at every corner, and
       package_nf_mismatch in 20 samples at ss_hot. `make package-sweep` (0.25, 0.5 and 1 nH at
       tt and ss_hot) outside CI, recorded in doc/package.md (0.4).
   * - RV23
     - The noise figure, 0.17 dB from its limit at ss_hot, was not run at any crossing, while the
       fast hot crossings with high resistors have less gain than any locked corner.
     - serious
     - `make crossings` runs the noise bench at every crossing (doc/crossings.md). Every crossing
       meets 4.5 dB. The least margin is at ff, 125 C, 1.62 V with high resistors, 4.41 dB and
       4.49 dB in the worst of 20 samples (extracted core, tree of a86f119), which is now the
       crossing that any change costing noise must be run at.
     - `make crossings` outside CI, recorded in doc/crossings.md (0.4).
   * - RV24
     - PD and TSEL had no defined level when left open: up to 74.4 uA at ff, 1.98 V with PD high
       and TSEL at mid-rail, and in normal mode an open TSEL could select the detector and drive
       TEST (854 mV at tt).
     - serious
     - A leaf cell of weak pull devices (jarnic_pins) pulls PD up to VDD and each TSEL pin down to
       VSS. A driven pin costs 0.35 to 0.98 uA (PD held low) or 0.98 to 1.17 uA (TSEL held high)
       (doc/failures/50).
     - Own rows pins_open_pd, tsel_open_pd, tsel_open_normal and test_tsel_open at every corner,
       from the supply bench with the pins open (1 Gohm to mid-rail). Row logic_reset (0.4).
   * - RV25
     - Reasons beside devices used a wrong resistance for res_high_po_0p35, so the stated values
       of RLP, RLP2, R3, RDG2 and RLQ and the poles they place were about three times too high.
     - minor
     - Every stated value recomputed from the kit's combined library, which the benches load
       (963 ohm plus 995 ohm per um for the 0p35 width, not the 590 ohm plus 1112 ohm per um of
       the discrete model in libs.ref), and the servo loops rechecked (doc/values.md,
       doc/failures/45). No conclusion changes, because the benches always simulated the kit's
       devices. The check found the servo tails below their saturation voltage
       (doc/failures/46).
     - Rows servo_pm, servo_pm_mismatch, rfout_servo_pm and rfout_servo_pm_mismatch (0.4).
   * - RV26
     - M3 was drawn as 9 fingers of 4 um and described in the schematic as 18 fingers of 2 um.
       LVS compares totals only.
     - minor
     - The schematic now has 9 fingers of 4 um, as drawn.
     - LVS in signoff/jarnic_core.toml; the schematic diagnostics describe the drawn device (0.4).
   * - RV27
     - The README said that gm2/gm3 tracks over process. doc/diagnostics.md gives 7.53 at
       ss_cold and 9.48 at ff_cold, while 1 + Rf/Rs moves the other way.
     - minor
     - The claim is gone from the README and the schematic. Making the ratio follow is a goal of
       the next core revision.
     - Row cancel_mismatch at tt; the cancellation residual at every crossing in
       doc/crossings.md (0.4).
   * - AE1
     - jarnic_lna.sch and jarnic_bias.sch said "edit the script, not this file": they were typed
       out by Python generators, where a designer edits the schematic.
     - style
     - The generators are gone and the schematics are the sources. The planted faults patch the
       schematics directly.
     - `make netlists` from the schematics; the faults startup_removed and rfout_sense_short (0.4).

Core revision
-------------

The plan of the core revision took the open findings RV13 and RV17, the plan review's PR6, and
budgets of its own for the RF wiring, the crossings and the noise margin. Figures are from the
extracted core unless a row says otherwise, in the `signoff run` of `bash .ci/run` named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, release
   * - PR6
     - A servo that raises RFOUT through the bleed would cut M3's current by 20 to 60 % at
       ss_hot_rlow and move gm2/gm3 away from the cancellation, and the cancellation row ran at tt
       only.
     - serious
     - The RFOUT servo moves only VB3. The bleed's share of I2 comes from the bias alone.
     - Row cancel_mismatch_corners, the residual in 20 samples at every corner (core revision).
   * - CR1
     - The RF nets were over their wiring budget: RFIN 169, G2 355, RFOUT 214 and G3 111 fF
       against 80, 250, 150 and 50 fF.
     - serious
     - Gate pads of each finger run on one side, half contacts in the M2 rows and 30 % in MB, a
       smaller CF and C3. Now RFIN 94, G2 228, RFOUT 141, X 54 and G3 39 fF (doc/layout.md). RFIN
       stays 14 fF over, most of it CF's bottom plates and M1's gate lane.
     - `make extracted` prints the five nets; rfin_wiring_budget in signoff/pending.
   * - CR2
     - Two crossings missed a row outside CI: S11 -8.74 dB at ff_hot_rhigh_1v62 and the
       intercept -10.48 dBm at ff_cold_rhigh.
     - serious
     - The wiring of CR1 and the bleed shaped over temperature and supply (doc/failures/53):
       S11 -9.60 dB and an intercept of -8.10 dBm (model) and -8.07 dBm (transistors) there. The
       model needed the zero of CF in its input admittance to fit the smaller CF (doc/model.md).
     - `make crossings` and `make crossing-iip3`, recorded in doc/crossings.md.
   * - CR3
     - NF at ss_hot had 0.17 dB to its limit, 0.07 dB in samples.
     - serious
     - The wiring of CR1 and the bleed of RV13. nf_mismatch_corners is tightened to 4.2 dB.
     - Row nf_mismatch_corners (core revision).
   * - CR4
     - The stretch rows missed at tt: NF 3.12 dB, S11 -11.70 dB.
     - note
     - The wiring of CR1. Figures in the README.
     - Stretch rows nf_900_stretch and s11_band_stretch.
   * - CR5
     - gm2/gm3 follows the transistors while 1 + Rf/Rs follows the resistors.
     - note
     - Partly mended. The bleed's share now follows temperature and supply, which brings the ratio
       closer at ss_hot, ff_cold and ff_hot, and further at ss_cold and ss_hot_rlow, where the
       intercept and VB3's room win (doc/diagnostics.md).
     - `make diagnostics`; row cancel_mismatch_corners.
   * - CR6
     - The bias block drew 1.27 mA against a 0.5 mA share.
     - note
     - The VB1 and VREP replicas on two fingers and leg A at half its current. The VB2 replica
       stays on 16 fingers for the servo's room in samples (doc/failures/53 and 61). 1.14 mA at tt.
     - bias_current_budget in signoff/pending.
   * - CR7
     - A mirror dummy gated by its drain net coupled core_gate to the n-well and lifted the
       multiplier during the supply ramp (found on the redrawn core).
     - serious
     - Outer dummies of odd pieces are gated off from VDD, and the schematic carries them
       (doc/failures/54).
     - Rows startup and startup_mismatch; LVS.
   * - CR8
     - Documents claimed more than was run: test-mode readings without the detector's noise, 27 C
       figures under hot and cold columns, a pin current bound from three corners.
     - note
     - Stated in doc/test_procedure.md, doc/datasheet.md and the README.
     - None, documents only.
