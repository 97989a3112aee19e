# Undamped decoupling resonates with the bond wires inside the band

## What failed

A capacitor across the die's rails recovers the noise figure that the VSS wire costs (doc/failures/41-package-noise-ground.md), but an undamped one breaks the match at the sizes that fit beside the core. Ideal capacitors in the noise_package run deck of ss_hot at 0.5 nH a rail (tree of 36a6d76, extracted core, the deck edited and run alone in ngspice) gave:

| Capacitor | Loop resonance | Q with 0.2 ohm | S11, greatest in band | NF at 900 MHz |
| --- | --- | --- | --- | --- |
| none | | | -10.95 dB | 4.74 dB |
| 30 pF | 919 MHz | 29 | -1.32 dB | 7.91 dB |
| 100 pF | 503 MHz | 16 | -5.04 dB | 4.15 dB |
| 280 pF | 301 MHz | 9.5 | -8.70 dB | 4.23 dB |
| 1 nF | 159 MHz | 5.0 | -10.05 dB | 4.25 dB |

## Cause

The two wires and the capacitor form one series loop, 1 nH at 0.5 nH a rail, with only the 0.2 ohm of the wires to damp it. Near the loop's resonance the die's ground swings with the input current, which turns the input resistance and the noise figure with it. A resonance above the band would need less than 14 pF at 1 nH a rail, which decouples nothing at 900 MHz. So the resonance has to sit below 0.3 GHz at the least inductance of the sweep, 0.25 nH a rail, which needs more than 0.56 nF.

## Fix

jarnic_decap is 0.73 nF of inversion MOS capacitor with 1.0 ohm of generic poly in series. The loop resonates at 264, 187 and 132 MHz for 0.25, 0.5 and 1 nH a rail, and the resistor holds its Q at 0.7, 1.0 and 1.4. Damped capacitors in the same deck at ss_hot:

| Capacitor | Series resistance | NF at 900 MHz | S11 |
| --- | --- | --- | --- |
| 280 pF | 1, 2, 3 ohm | 4.31, 4.40, 4.49 dB | -9.73, -9.60, -9.54 dB |
| 500 pF | 1, 2, 3 ohm | 4.32, 4.40, 4.48 dB | -9.80, -9.66, -9.60 dB |
| 640 pF | 0.5 ohm | 4.28 dB | -9.91 dB |
| 640 pF | 1 ohm | 4.36 dB at 0.25 nH, 4.24 dB at 1 nH | -9.69 dB at 0.25 nH |

Less resistance buys a little noise figure and raises the peak of the rail impedance (2.33 ohm for 640 pF with 0.5 ohm at 0.5 nH, against 1.48 ohm for jarnic_decap at ss_hot), so we kept 1 ohm. The capacitor went to 0.73 nF so that the resonance stays below the band at 0.25 nH with room for the MOS capacitor's spread.
