# RFOUT latched high with X at ground

With the bleed sized at 80 % of I2, the ac bench at tt found an operating point with X at 0 V, M3 off, RFOUT at 1.25 V and the servo output at VDD. In that state the bleed carries all of M2's current, RFOUT is high, so the servo turns the load off and keeps X low. It is a real second state whenever the bleed can supply I2.

The bleed now runs at about 70 % of I2, from the same reference as M2 (the bias block's replica is one bleed finger with 440 times its degeneration). The ac, noise and chain benches at all five corners land on the working state.

Figures are from the schematic, run with `signoff sim signoff/jarnic.toml ac --corner tt` while the bias was still an ideal stand-in outside the project.
