# Device values

The passives of Jarnic are the kit's high-resistance poly (res_high_po at the widths 0p35, 0p69, 2p85 and 5p73) and cap_mim_m3_1. Every bench loads them from the kit's combined library (libs.tech/combined), where each fixed-width resistor calls the scalable sky130_fd_pr__res_high_po at that width. Its resistance is a head of 345.8 ohm um over (w_eff + 0.156 um) in series with a body of 325 ohm per square over (L + 0.247 um) / w_eff. For the 0p35 width w_eff is 0.327 um, because the model narrows resistors under 0.69 um for current crowding. At tt and 27 C this gives:

| Width | Resistance at tt, 27 C |
| --- | --- |
| 0p35 | 963 ohm + 995 ohm/um |
| 0p69 | 526 ohm + 471 ohm/um |
| 2p85 | 394 ohm at L = 2.2 um (the Rf unit) |
| 5p73 | 129 ohm at L = 1 um |

The high resistor corner raises the body's sheet to 370 ohm per square (14 % up) and the head by 12.5 %. The body's temperature coefficient is 0.514e-3 /K from 30 C, and the head has none. A cap_mim_m3_1 is 2 fF/um2 over (W + 0.15 um)(L + 0.15 um), so a 30 by 30 plate is 1.818 pF and a 14 by 14 plate 0.400 pF at the nominal corner and 12 % more at the high corner.

The discrete model of res_high_po_0p35 in libs.ref (590 ohm + 1112 ohm/um) is not the one the benches load. It reads about 11 % above the combined library at L = 60 (67.3 against 60.7 kohm). Every figure below is from the combined library.

The layout draws the long resistors of the core as series segments, and each segment carries a head of its own. So the extracted core, which every whole-IP bench simulates, has a few percent more than the schematic in those resistors. For example, RLP is three segments of L = 20 (62.6 kohm at tt against 60.7 kohm) and RLQ2 two of L = 15 (31.8 against 30.8 kohm). This is why the RFOUT servo bench reads a divider ratio of 0.744 on the extracted core where the schematic gives 0.738.

## How the values were checked

Each resistor length and plate size in the four cells was simulated alone, one ngspice .op with 0.1 V across each resistor and a 1 MHz .ac on each capacitor. It was run at tt, 27 C, with the combined library's `.lib sky130.lib.spice tt`, and again at ss_cold, ss_hot and ff_cold with the library lines that signoff writes for those corners. The extracted segment lengths come from build/extracted/jarnic_core.merged.spice of `make extracted` in the tree of a86f119. The servo currents and transconductances are from an .op of the servo bench's own deck at tt, ss_cold and ss_hot in that tree, on the extracted core, with each pair device's gm and id printed.

The comments beside RLP, RLP2, R3, RLQ and RDG2 had been worked out at about 3.1 kohm per um, three times the kit's value. Because the benches always simulated the kit's devices, no figure of any run moves with the correction. What changes is the reasoning that the comments gave, chiefly where the poles of the two servos sit.

## Values beside the devices

Kit values are at tt, 27 C, on the schematic's lengths. A capacitor with MF copies has MF times the plate's value.

| Cell | Device | Model and size | Stated value | Kit value | Stated now |
| --- | --- | --- | --- | --- | --- |
| jarnic_lna | RF | 2p85, L = 2.2 | near 390 ohm | 394 ohm | unchanged |
| jarnic_lna | M1 | nfet_01v8, 24 x 4/0.15 | 24 mS at 2.4 mA | 23.3 mS at 2.27 mA | 23 mS at 2.3 mA |
| jarnic_lna | CF | 30 x 30, MF = 4 | 7.2 pF, 60 ohm at 0.3 GHz | 7.27 pF, 73 ohm at 0.3 GHz | 7.3 pF, 73 ohm |
| jarnic_lna | CC2 | 30 x 30, MF = 6 | 10.8 pF | 10.9 pF | 10.9 pF |
| jarnic_lna | C3 | 30 x 30, MF = 2 | 3.6 pF | 3.64 pF | unchanged |
| jarnic_lna | R3 | 0p35, L = 16 | 50 kohm, G3 pole near 0.9 MHz | 16.9 kohm, G3 pole at 2.6 MHz | 16.9 kohm, 2.6 MHz (2.0 MHz at ss_hot) |
| jarnic_lna | MCB3 | nfet_01v8, 60/10 | about 5 pF | 4.6 pF (gate capacitance at the operating point, tt) | 4.6 pF |
| jarnic_lna | RLP, RLP2 | 0p35, L = 60 | 186 kohm each | 60.7 kohm each | 60.7 kohm, with CLP a pole at 13 MHz |
| jarnic_lna | CLP | 14 x 14 | 0.4 pF | 0.400 pF | 0.40 pF |
| jarnic_lna | RDG | 0p35, L = 320 | 300 kohm, pair gm near 6 uS, crossing near 1.5 MHz | 319 kohm, pair Gm 4.9 uS, crossing 414 kHz | 319 kohm, 5 uS, 0.4 MHz |
| jarnic_lna | MSTA, MSTB | pfet_01v8, 2/2, two units | 2 x 2 uA | 3.0 uA each at tt, 0.8 uA at ss_cold, below their Vdsat | as measured (doc/failures/46) |
| jarnic_lna | CCOMP | 30 x 30, MF = 6 | 10.8 pF | 10.9 pF | 10.9 pF |
| jarnic_lna | RLQ | 0p35, L = 10 | 31 kohm | 10.9 kohm | 10.9 kohm |
| jarnic_lna | RLQ2 | 0p35, L = 30 | (none) | 30.8 kohm | 30.8 kohm, so SLQ is 0.74 of RFOUT and not 3/4 |
| jarnic_lna | CLQ | 14 x 14 | 0.4 pF | 0.400 pF | 0.40 pF, with a pole at SLQ of 49 MHz |
| jarnic_lna | RDG2 | 0p35, L = 64 | 200 kohm, Gm near 8 uS, crossing near 0.2 MHz | 64.6 kohm, Gm 14.7 uS, crossing 158 kHz | 64.6 kohm, 15 uS, 0.16 MHz |
| jarnic_lna | RDEG1, RDEG2 | 5p73, L = 1 | (none) | 129 ohm each | unchanged |
| jarnic_lna | MB, M3 | bleed of 81 % of I2 by its mirror | M3 at 1.25 mA | bleed 77 % of I2 (6.58 mA), M3 at 1.51 mA | 77 %, 1.5 mA |
| jarnic_bias | RB1 to RB9 | 2p85, L = 2.2, 7.5 units | (units only) | 2.95 kohm in all | unchanged |
| jarnic_bias | R10, R11 | 0p69, L = 13.5 | 6.9 kohm, 0.7 us with 100 pF | 6.88 kohm, 0.69 us | unchanged |
| jarnic_bias | R12 | 0p35, L = 59.3 | 60 kohm | 60.0 kohm | unchanged |
| jarnic_bias | R13 | 0p35, L = 48 | 48 kohm | 48.7 kohm | 48.7 kohm |
| jarnic_bias | R14 | 0p69, L = 122 | 58 kohm | 58.0 kohm | unchanged |
| jarnic_bias | RL1 to RL6 | 0p35, L = 0.62, in series | 28.4 kohm / 3 | 9.48 kohm, against 440 x 64.7 ohm / 3 = 9.49 kohm | unchanged |
| jarnic_det | C1, C4 | 7 x 7 | about 100 fF | 102 fF | unchanged |
| jarnic_det | R1, R4 | 0p35, L = 100 | about 100 kohm, high-pass near 15 MHz | 100.5 kohm, 15.5 MHz | unchanged |
| jarnic_det | R2, R5 | 0p69, L = 122 | about 58 kohm | 58.0 kohm | unchanged |
| jarnic_det | C2, C5 | 30 x 30 | 1.8 pF, 110 ns with R2 | 1.82 pF, 105 ns | 105 ns |
| jarnic_det | R3, R6 | 0p69, L = 9.5 | about 5 kohm | 5.00 kohm | unchanged |
| jarnic_det | C3, C6 | 22 x 22 | 1 pF | 0.98 pF | unchanged |

The transistor currents are from an .op of the same deck at tt, where M2 reads 6.58 mA and 108.7 mS as its note says. The pair Gm of each servo is gm / (1 + gm R / 2), with R the resistor between the split tails, and is given on the extracted core at tt (gm of 26.7 uS in the X servo's pair, 29.0 uS in the RFOUT servo's). jarnic_tbus has no passives and states no values. The currents stated in jarnic_bias (3.2 uA per mirror unit, 25 uA in leg B, 10 uA of IDET, VREF of 0.37 V from two units in R14) follow from R = 2.95 kohm and the kit values above, and they stand.

The LNA's note on M3 had said that M3 is lvt like M2, "so the two interleave and track". They do interleave, but gm2/gm3 does not track 1 + Rf/Rs. On the schematic gm2/gm3 runs from 7.53 at ss_cold to 9.48 at ff_cold (doc/diagnostics.md). Over the same corners 1 + Rf/Rs runs from 9.72 to 7.65, taken from RF alone at each corner's temperature, because the ratio of transconductances follows the transistors while Rf follows the resistor corner. The note and the README now say so.

## The two servo loops

The X servo compares SLP, which RLP and RLP2 hold at X/2, with VDD/4 from the RX string. RDG between the split tails sets the pair's Gm, and CCOMP the dominant pole at SOUT. The filter at SLP sits at 13 MHz (30.3 kohm with 0.40 pF), not the 4.3 MHz that 186 kohm would have given, so it costs under 2 degrees at the loop's crossing instead of about 5.

The RFOUT servo compares SLQ, 0.74 of RFOUT, with VREF, and drives VB3, where MCB3 sets the dominant pole. VB3 reaches M3's gate through R3, and C3 ties G3 to X, which is an AC ground for this loop, so R3 and C3 form a low-pass inside the loop. It sits at 2.6 MHz, not at the 0.9 MHz of the old note, and costs about 3.5 degrees at the crossing instead of about 10. RDG2 is a third of the stated 200 kohm, so the OTA's Gm is nearly twice the stated 8 uS.

The poles below are from the kit at each corner's resistors, capacitors and temperature, on the schematic's lengths. The margins are from the servo bench in `make crossings CROSSING_JOBS=2` and from `signoff sim signoff/jarnic.toml servo_rfout --corner C --samples 0 -j 1`, both on the extracted core in the tree of a86f119.

| Loop | Corner | Phase margin | Crossover | DC loop gain | Pole in the loop (kit) | Phase of that pole at the crossover |
| --- | --- | --- | --- | --- | --- | --- |
| X servo | tt | 68.4 deg | 414 kHz | 53.1 dB | SLP at 13.1 MHz | 1.8 deg |
| X servo | ss_cold | 64.8 deg | 332 kHz | 59.8 dB | SLP at 10.8 MHz | 1.8 deg |
| X servo | ss_hot | 67.4 deg | 313 kHz | 48.7 dB | SLP at 9.9 MHz | 1.8 deg |
| RFOUT servo | tt | 88.8 deg | 158 kHz | 30.9 dB | G3 at 2.6 MHz, SLQ at 49 MHz | 3.5 deg |
| RFOUT servo | ss_cold | 88.4 deg | 136 kHz | 33.1 dB | G3 at 2.2 MHz, SLQ at 41 MHz | 3.6 deg |
| RFOUT servo | ss_hot | 126.2 deg | 88 kHz | 4.2 dB | G3 at 2.0 MHz, SLQ at 37 MHz | 2.5 deg |

The corrected values change no conclusion. Both loops were always simulated with the kit's resistors, so their margins stand as measured, every one far above the 45 degrees of servo_pm and rfout_servo_pm. The poles that the old notes placed close to the crossings sit three times further out, so the margins owe even less to them than the notes implied. At ss_hot the RFOUT servo's DC loop gain of 4.2 dB is the range problem of doc/failures/37, not a matter of these poles. The one reading that does change is in the servos' tails. The old note gave the X servo's as current sources of 2 x 2 uA, and in both servos they sit below their saturation voltage at every corner checked (doc/failures/46-servo-tail-headroom.md).

The core revision changes RDEG1 and RDEG2 (now eleven 5p73 units of 6.1 um), R14 (90 um, with RREF from VDD), RL1 to RL6 (now five 5p73 units), MB's share of I2 and the RFOUT servo's OTA, so the rows above for those devices and for the RFOUT servo describe the release before it. doc/failures/52-rfout-servo-in-range.md gives the new values and margins.
