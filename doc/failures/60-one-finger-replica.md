# A replica of one finger

## What failed

The first trials of the bias cut took the replicas down to a single finger each. Each replica is meant to sit at exactly the current density of the device it copies, so its gate voltage should not move with the finger count. It did move with one finger. The bias_unit bench at tt on the schematic (tree of b83b47f with the trial sizes, not committed) gave:

| Replica | Fingers | Gate voltage (V) | Current it sets in the LNA (mA) |
| --- | --- | --- | --- |
| VB1 (MN23, MN24) | 4, as before | 0.8503 | I1 2.149 |
| VB1 | 2 | 0.8503 | I1 2.149 |
| VB1 | 1 | 0.8601 | I1 2.358 |
| VB2 (MN7, MN8) | 16, as before | 0.6803 | I2 5.855 |
| VB2 | 4 or 2 | 0.6803 | I2 5.855 |
| VB2 | 1 | 0.6878 | I2 6.571 |

So one finger raised I1 by 9.7 % and I2 by 12.2 %. With VREP on one finger and VB1 on two, VREP stood 8.8 mV above VB1 at tt and 21.1 mV above it at ss_hot, against the 15 mV of the vrep_on_test budget.

## Cause

The kit's model gives a lone finger less current than a finger of a multi-finger device at the same bias. A plain ngspice deck with nfet_01v8 4/0.15 at VGS = 0.85 V and VDS = 0.4 V, tt, 27 C, gave 87.8 uA for one finger and 96.3 uA per finger for 2, 3, 4 and 24 fingers alike. M1 has 24 fingers and M2 has 210, so a one-finger replica no longer copies their fingers. We did not trace which model term causes it. In the drawn core a lone finger also differs from M1's inner fingers in its diffusion ends, so the rule holds either way.

## Fix

Every replica keeps at least two fingers. VB1 went to two fingers and VREP stays at two. VB2 first went to two fingers too, and later to six for the supply current spread (doc/failures/61-bias-budget.md). The note beside each replica gives the reason.
