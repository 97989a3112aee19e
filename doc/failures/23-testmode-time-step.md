# Testmode bench: too few steps on the tone once the core was extracted

Once the whole IP simulated the extracted core, the testmode row read 2.80 dB at ss_cold, -40 dBm, where the schematic core had given 1.08 dB at worst. Splitting the error (doc/testmode_budget.md) put 2.60 dB of it in the LNA's own gain. RFOUT over RFIN in the transient came out 19.97 dB against 17.36 dB from .ac, while the same corner at -30 dBm was within 0.5 dB.

The gain was not real. With only trtol=1, ngspice took 7.0 points a cycle of the tone at -40 dBm, not the 30 that the bench's comment promised. The truncation tolerance scales with reltol times the node voltage, and a 3 mV tone on the 0.87 V of RFIN is far inside it. The detector's change, a few mV on a 1 V level, was also out by about 10 % at the default reltol (doc/failures/10-detector-and-test-bus.md saw the same on the detector alone). The bench now runs at reltol=1e-5, vntol=1e-8 and abstol=1e-14, as the detector's unit bench does.

Every figure below is at ss_cold, 27 C, -40 dBm, with the typical design constant k = 15.7 /V. The transient gain is taken with jarnic.tone's cubic-spline DFT over 19 to 20 us of the run's raw file, except on the first line, where 7 points a cycle are too few for it and the deck's own DFT is given.

| Options | Points a cycle | DUM minus DET at the detector | Transient gain | Test-mode error | Wall time |
| --- | --- | --- | --- | --- | --- |
| trtol=1 (before) | 7.0 | 16.27 mV | 19.97 dB | 2.797 dB | 61 s |
| trtol=0.02 | 23.9 | 10.51 mV | 17.35 dB | 0.890 dB | 230 s |
| trtol=1 reltol=1e-4 vntol=1e-8 abstol=1e-14 | 15.0 | 9.35 mV | 17.32 dB | 0.385 dB | 215 s |
| trtol=1 reltol=1e-5 vntol=1e-8 abstol=1e-14 (now) | 29.2 | 9.50 mV | 17.35 dB | 0.454 dB | 332 s |
| trtol=1 reltol=1e-6 vntol=1e-9 abstol=1e-15 | 60.3 | 9.55 mV | 17.36 dB | 0.474 dB | 613 s |

The .ac gain there is 17.36 dB. At 1e-5 the error is within 0.02 dB of the run at 1e-6, for about half its time. That is also about the floor of repeatability: the same deck at 1e-5, run by `make testmode-budget` through signoff, read 0.443 dB. That is still five times the time of the run before, and the tone's points are most of it.

The first line is from `signoff sim signoff/jarnic.toml testmode --corner tt,ss_cold,ff_hot --samples 0 -j 2 --at temp=27 --at pin_dbm=-40,-30` on commit 0036e08. The others are `ngspice -b run.sp` on copies of that run's deck with only the .options line changed. All of them simulate the whole IP with the extracted core, and the detector, test bus and control logic as schematics.
