# Servo tails below their saturation voltage

## What failed

Each servo's input pair (pfet_01v8, 2/1) sits on split tails of two ISRV units each (pfet_01v8, 2/2), which the LNA's note gave as current sources of 2 x 2 uA. An .op of the servo bench's deck on the extracted core (tree of a86f119) puts every tail below its Vdsat at tt, ss_cold and ss_hot:

| Corner | ISRV | X servo: VDD less TA, Vdsat | X servo pair, each side | RFOUT servo: VDD less TC | RFOUT servo pair, each side |
| --- | --- | --- | --- | --- | --- |
| tt | 1.88 uA | 0.136 V, 0.216 V | 2.99 uA | 0.185 V | 3.46 uA |
| ss_cold | 1.23 uA | 0.030 V, 0.156 V | 0.78 uA | 0.086 V | 1.81 uA |
| ss_hot | 1.88 uA | 0.132 V, 0.257 V | 2.66 uA | 0.117 V | 2.54 uA |

A tail in saturation would carry twice ISRV (3.76, 2.46 and 3.75 uA). At ss_cold the X servo's pair runs on a third of that.

## Cause

The pair devices are standard-threshold PMOS, with a threshold of 1.02 V at tt and 1.11 V at ss_cold, and their gates sit low: SLP and XREF near 0.41 to 0.46 V, SLQ and VREF near 0.28 to 0.46 V. The sources then sit at 1.49 to 1.66 V, which leaves the tails 0.03 to 0.19 V under VDD. The tails work partly as resistors, so the pair's current follows VDD and the PMOS threshold instead of ISRV.

## What it costs, and what was done

Every row still holds. The X servo keeps 64.8 degrees at ss_cold with 59.8 dB of DC loop gain, the RFOUT servo 88.4 degrees, and wake_up reads 12.4 us at ss_cold in 20 samples against 20 us (CI run of 9952df9). The cost is in the pair Gm and in the slew current at power-up, both lower than the design intended at the slow cold corners. The notes beside the devices now state the measured currents. The devices were not changed in this release, because jarnic_lna's devices are being reworked for the core revision. A pair of pfet_01v8_lvt, or pair inputs set higher than X/2 and VDD/4, would give the tails room, and each would need the servo, startup and wake_up rows run again.
