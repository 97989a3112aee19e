# Servo phase margin of 35 degrees

The first servo was a plain PMOS pair on a 2 uA tail with 3.2 pF at its output. The load PMOS turns a small gate swing into a large current at X, so the loop crossed at 6.7 MHz, close to the pole that X makes with the Rf path, and the margin was 35 degrees.

The pair now has split tails with 186 kohm between the sources, which sets its gm near 4 uS without a DC drop, and the output capacitor is 7.2 pF. The servo bench gives 66 degrees at a 1.7 MHz crossing at tt.
