# Detector and test bus, first cut

- The detector's k came out 10 % high, with a false 0.2 to 0.4 mV shift at the AC-coupled gate, at ngspice's default tolerances. benches/unit/det_unit.sp runs at reltol 1e-5, where trapezoidal and gear integration agree to 0.01 %.
- The B-source `pwl` of the tone envelope extrapolated past its last point, and the tone grew after the schedule ended. The envelope now has a last point at 1 s.
- The test bus has a dead band near 1 V at ss, 1.62 V, -40 C, where pfet_01v8 has |Vt| near 1 V. At 1/2 um it reached 290 kohm (22 % error into the tester). With an lvt NMOS of 12 um and a PMOS of 24 um it reaches 33 kohm, a 3.2 % error, still above 0.5 %. DET sits at 0.92 V there, so DUM minus DET read through the bus at ss_cold is 28 % low. The testmode row is taken at 27 C, where the bus error is 0.45 %. A pfet_01v8_lvt in the bus is the fix to try next. It is listed in signoff/pending.
- The PMOS of the test bus leaked 0.7 uA into TEST at ff, 125 C at L = 0.15. At L = 0.18 the leakage is 75 times lower.
- The detector's output resistance into the tester's 10.5 pF settles to 0.1 mV in about 4.5 us, so the testmode bench waits 4 us before each reading.

Figures are from the schematics of the detector and the bus alone, run by hand with benches/unit/det_unit.sp and tbus_unit.sp.
