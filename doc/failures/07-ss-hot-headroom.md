# S11 at ss_hot: the load runs out of headroom

At ss_hot (ss, 1.62 V, 125 C) the ac bench gave S11 of -4.3 dB while every other corner was below -10 dB. M3 needs about 0.95 V of VGS there, so X sits near 1.45 V and leaves 0.17 V across the PMOS load, whose Vdsat is 0.27 V. The load leaves saturation, R_X collapses, and Rin rises. The crossing of slow transistors with low resistors at 125 C and 1.62 V is worse still (0.06 V across the load with attempt 3, 0.10 V with attempt 4).

Attempts, each run on the ac bench at all corners:

| Attempt | Change | ss_hot load VSD | ss_hot S11 | tt S11 |
| --- | --- | --- | --- | --- |
| 1 | VC2 lowered to 1.05 V and VREF to 0.45 V, bleed replica matched to 440 fingers | 0.125 V | -3.3 dB | -12.5 dB |
| 2 | as 1, with the load 1.5 times wider and M3 at 32 um | 0.23 V | -6.0 dB | -10.4 dB |
| 3 | as 1, with VREF at 0.42 V | 0.17 V | -4.3 dB | -12.6 dB |
| 4 | as 3, with VREF at 0.37 V, M3 at 32 um and the bleed at 77 % of I2 | 0.32 V | -8.6 dB | -13.0 dB |

Two side runs showed that a wider load (900 um) or a narrower M1 cascode (48 um) makes S11 worse at every corner, because the capacitance at X grows or the cascode's VDS shrinks. Attempt 4 is what the schematic holds. It costs 0.1 dB of NF at tt (3.45 dB) and the servo margin stays at 56 degrees or more. S11 at ss_hot is still 0.4 dB short, and at ss_hot_rlow the load still has only 0.10 V. The row stays pending. What is left to try is the stack itself: an RFOUT set point that rises less with temperature than I R does, or a bleed ratio that rises with temperature so that M3 carries less at ss_hot.

Every figure here is from the schematic, run with `signoff sim signoff/jarnic.toml ac --samples 0` for each attempt, and attempt 4 again in the whole `signoff run` of `bash .ci/run`.
