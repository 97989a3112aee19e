# Servo margin with the loop broken by an inductor

The servo bench used to break the loop between SOUT and LG with a 1 MH inductor and drive LG through a 1 F capacitor from an ideal source. SOUT then lost the gate capacitance of the PMOS load, about 2 pF beside the 10.8 pF compensation capacitor.

The bench now keeps SOUT and LG joined and injects at the junction by Middlebrook's method. One .ac puts a voltage source in series (Tv = -SOUT/junction), the other a current into the junction, with the current into LG read across a 1 ohm sense resistor (Ti). The loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2).

We expected the old bench to read high. On the LNA core of the last release it read 2 degrees low instead, because the load capacitance on SOUT lowers the dominant pole and so the crossing.

| Bench on the same design, tt | Crossing | Phase margin |
| --- | --- | --- |
| inductor break | 1.03 MHz | 58.8 deg |
| inductor break, 2 pF added on SOUT | 0.90 MHz | 60.3 deg |
| two injections | 0.89 MHz | 60.9 deg |

With the matched bias of 13-bias-mismatch.md on the same LNA core, the two-injection bench gives:

| Corner | Crossing | Phase margin |
| --- | --- | --- |
| tt | 0.91 MHz | 63.0 deg |
| ss_cold | 0.95 MHz | 59.8 deg |
| ss_hot | 0.82 MHz | 60.9 deg |
| ff_cold | 0.83 MHz | 66.8 deg |
| ff_hot | 0.99 MHz | 65.9 deg |
| ss_hot_rlow | 0.31 MHz | 82.7 deg |

On the redesigned LNA core, where SOUT and LG close the loop that holds X, the same bench gives 73.8 deg at 0.75 MHz at tt, and 71.3 deg (ss_cold) to 75.5 deg (ss_hot_rlow) over the other corners.

Figures are from the schematic, run with `signoff sim signoff/jarnic.toml servo --corner CORNER`. The middle row of the first table had a 2 pF capacitor added to the old deck by hand.
