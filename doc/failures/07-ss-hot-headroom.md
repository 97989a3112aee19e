# S11 at ss_hot: the load runs out of headroom

At ss_hot (ss, 1.62 V, 125 C) the ac bench gives S11 of -4.3 dB while every other corner is below -10 dB. M3 needs about 0.95 V of VGS there, so X sits near 1.45 V and leaves 0.17 V across the PMOS load, whose Vdsat is 0.27 V. The load leaves saturation, R_X collapses, and Rin rises. The crossing of slow transistors with low resistors at 125 C and 1.62 V is worse still (0.06 V across the load).

Attempts, each run on the ac bench at all corners:

| Attempt | Change | ss_hot load VSD | ss_hot S11 | tt S11 |
| --- | --- | --- | --- | --- |
| 1 | VC2 lowered to 1.05 V and VREF to 0.45 V, bleed replica matched to 440 fingers | 0.125 V | -3.3 dB | -12.5 dB |
| 2 | as 1, with the load 1.5 times wider and M3 at 32 um | 0.23 V | -6.0 dB | -10.4 dB |
| 3 | as 1, with VREF at 0.42 V | 0.17 V | -4.3 dB | -12.6 dB |

Attempt 3 is what the schematic holds. The row stays pending. What is left to try is the stack itself: a lower M3 current at ss_hot (a bleed ratio that rises with temperature), or a load biased nearer its edge of saturation by the servo reference.
