# S11 collapses with the capacitance at X

The first extraction of the drawn core (doc/failures/20-core-layout-gain.md) found 345 fF of wiring at X, 634 fF at RFOUT, 400 fF at G2 and 200 fF at RFIN. With those loads on the schematic, S11 at ss_hot went from -9.6 to -4.2 dB, and gain to 13.7 dB. Rin = (Rf + Z_X)/(1 + gm1 Z_X) rises toward Rf as Z_X falls, so the capacitance at X, not at RFIN, sets the match at the top of the band. At ss_hot, 75 fF more at X cost 1.0 dB of S11.

The load ML was 720 um at L = 0.35, sized when it had 0.3 V of headroom. With X at VDD/2 it has 0.8 V, so it is now 240 um at L = 0.5, a third of the drain capacitance. With a wiring budget of 80 fF at RFIN, 150 fF at RFOUT, 100 fF at X and G2 and 50 fF at G3 (benches/env.sp), S11 at ss_hot is -10.4 dB and the gain 17.3 dB (`signoff sim signoff/jarnic.toml ac --corner ss_hot`, schematic). The drawn core has to meet that budget.
