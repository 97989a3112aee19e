# Testmode bench read -39 dB of .ac gain

The first testmode run printed an .ac gain of -39.4 dB at tt. The supply there was a PWL ramp with no DC value, so the .ac analysis ran at VDD = 0. The supply and TSEL sources now carry a DC value for the operating point beside their PWL for the transient, and the .ac gain is 17.7 dB (schematic, whole `signoff run` of `bash .ci/run`).
