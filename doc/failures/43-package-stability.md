# Rollett factor on the bond wires without decoupling

## What failed

The package sparam bench, with port 1 on the board and port 2 on the die's ground, gave a least Rollett factor of -0.21 at 4.47 GHz at tt and -0.19 at 3.98 GHz at ss_hot, at 0.5 nH a rail and no decoupling, against the 1 of row package_rollett_k. |Delta| stayed at 0.84 to 0.87, and it failed at 0.25 and 1 nH too (`make package-sweep` on commit 36a6d76, extracted core). With ideal rails K is 2.31 at tt.

## Cause

At the least K, |S12| is 0.065, where the ideal rails give almost none. The die's own capacitance between its rails, about 3.7 pF by the resonance, resonates with the two wires near 2.6 GHz, with a peak rail impedance of 83 to 90 ohm at 0.5 nH (ac_package, the same run). The output current then moves the die's ground, and that movement reaches the input, so the two-port is only conditionally stable. The chain transient with the 150 fF mixer input showed no oscillation (RFOUT within 35 nV peak to peak before the tone at tt), but another load at RFOUT could find one.

## Fix

jarnic_decap holds the rail impedance under 2.6 ohm from 10 MHz to 10 GHz at every inductance of the sweep, and K is now 3.6 to 4.2 at tt and ss_hot (doc/package.md).
