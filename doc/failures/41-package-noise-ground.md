# Noise figure on the bond wires, with one VSS wire for M1 and M2

## What failed

With 0.5 nH and 0.1 ohm in each of VDD and VSS to a decoupled board and no decoupling on the die, the package noise bench read 4.74 dB at ss_hot against the 4.5 dB of row package_nf_900, and 3.52 dB at tt, where the ideal rails give 4.33 and 3.12 dB. The gain moved by 0.04 dB and S11 improved, so only the noise row failed at 0.5 nH. The figures are from `make package-sweep` on commit 36a6d76, extracted core:

| Corner | 0.25 nH | 0.5 nH | 1 nH | Ideal rails |
| --- | --- | --- | --- | --- |
| tt | 3.29 dB | 3.52 dB | 4.31 dB | 3.12 dB |
| ss_hot | 4.50 dB | 4.74 dB | 5.53 dB | 4.33 dB |

## Cause

M1's and M2's source currents, signal and channel noise alike, leave the die through the one VSS wire and come back through the VDD wire. At 900 MHz the loop's 1 nH is 5.7 ohm, so the die's ground moves with those currents. The source and its DC block sit on the board, so M1 and M2 see that movement between gate and source as input, and it reaches RFOUT the way the signal does. The cancellation only removes currents injected at node X, so it cannot take this out.

We measured the two rails apart in the noise_package run deck of ss_hot (tree of 36a6d76, extracted core, the deck edited and run alone in ngspice):

| Rails at ss_hot | NF at 900 MHz |
| --- | --- |
| both wires | 4.74 dB |
| VSS wire only, VDD ideal | 4.68 dB |
| VDD wire only, VSS ideal | 4.35 dB |
| both ideal | 4.33 dB |

The VSS wire costs nearly all of it. The drains that hang from VDD (the load, M3 and the bleed) are high impedances, so VDD's movement hardly reaches X or RFOUT.

## Fix

A capacitor across the die's rails lets the currents that flow from VDD to VSS return on the die. Then the wires carry only the small net current of the input and the pins. An ideal 1 nF brought the noise figure at ss_hot to 4.25 dB in the same deck, but undamped capacitors of the usual size broke the match (doc/failures/42-decoupling-resonance.md). The damped jarnic_decap (0.73 nF with 1 ohm in series) gives 4.34 dB at ss_hot and 3.11 dB at tt at 0.5 nH, and 4.39 dB at ss_hot at 0.25 nH, the worst of the sweep (doc/package.md).
