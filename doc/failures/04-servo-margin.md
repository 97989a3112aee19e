# Servo phase margin of 35 degrees

The first servo was a plain PMOS pair on a 2 uA tail with 3.2 pF at its output. The load PMOS turns a small gate swing into a large current at X, so the loop crossed at 6.7 MHz, close to the pole that X makes with the Rf path, and the margin was 35 degrees.

The pair now has split tails with 300 kohm between the sources, which keeps its gm low without a DC drop, and the output capacitor is 10.8 pF. The tails carry 4 uA each so that the output slews fast enough for power-up (see 09). The servo bench gives 59 degrees at a 1.0 MHz crossing at tt, and 56 degrees at ss_cold, the lowest corner.

Figures are from the schematic: the first margin from a loop-broken sizing deck outside the project, the others from the servo bench in the whole `signoff run` of `bash .ci/run`.
