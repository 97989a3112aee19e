# Intercept of -12 dBm: M2's cascode leaves saturation on the two-tone peaks

With M3 AC-coupled and RFOUT at VREF (0.36 V at tt) the transistor two-tone gave -11.9 dBm at tt, -13.8 dBm at ss_cold and -12.3 dBm at ss_hot (`signoff sim signoff/jarnic.toml twotone --corner C`, schematic), the same as release 0.1, although M3's overdrive had grown from 0.16 to 0.24 V at ss_cold. So M3 was not what limited it.

We replaced one device at a time with a linear transconductor at its operating point, in a scratch copy of the tt deck (IM3 slope 2.9 to 3.0 each time):

| Linearised device | IIP3 at tt |
| --- | --- |
| none | -11.9 dBm |
| M1 | -11.8 dBm |
| M2 | -11.1 dBm |
| M3 | -13.1 dBm |

None of them carried the distortion. M2's cascode M2C had 65 mV over Vdsat, while RFOUT swings about 97 mV at the peak of two -40 dBm tones, so M2C entered triode on every peak. RFOUT now sits at 4/3 VREF (0.48 V at tt), which leaves M2C 0.18 V. The bleed went back to 77 % of I2 and M3 to 28 um, which keeps gm2/gm3 at 8.7 against 1 + Rf/Rs = 8.9 and VB3 inside the OTA's range at ss_hot. The two-tone now gives -6.1 dBm at tt with an IM3 slope of 3.00.
