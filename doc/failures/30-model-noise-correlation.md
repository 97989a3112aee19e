# Model noise: an uncorrelated en and in cannot describe a noise-cancelling core

## What happened

The first model carried an input-referred noise voltage en and current in with no correlation. en came from a .noise of the core with RFIN shorted behind 1 F, and in from a second run behind the 50 ohm source, 100 pF block and 0.5 pF pad. The device noise referred to RFIN was 0.80 nV/rtHz with RFIN shorted and only 0.49 nV/rtHz from 50 ohm (core alone, extracted core, tt), so in came out negative. M1's channel noise cancels at RFOUT only for a source near 50 ohm. With RFIN shorted it reaches RFOUT in full, so most of the core's noise is one source seen at both ends.

The next form added a correlated share, zcor in, to the drive, and fitted en, in and zcor from three sources (50 ohm, shorted and 1 Gohm). It referred each run's output noise to RFIN through RFOUT over RFIN, which ignored the feedback capacitance (70 fF from RFOUT to RFIN). A noise in the drive comes back to RFIN through it, so the model's noise figure read 2.72 dB against 3.12 dB for the whole IP at tt.

## Fix

jarnic/model.py now fits the output noise of each run directly. It takes the transfer from the drive and from RFIN to RFOUT out of the model's own equations in each run's surroundings, so the output noise is linear in en^2 + in^2 zcor^2, in^2 and in^2 zcor, and three runs solve it. The model's noise figure then reads 3.1196 dB against 3.1196 dB at tt, and within 0.001 dB at every corner.

Note that the 50 ohm run is one of the three the fit solves, so this agreement checks the model's equations in the IP's surroundings (with the detector's load, which the block runs lack) rather than a prediction.

The figures come from `taskset -c 4,5 signoff sim signoff/jarnic.toml model --corner tt --samples 0 --out /tmp/model/tt` (model fitted on the extracted core, against the whole IP with the extracted core), for the second form from the same bench with the earlier jarnic/model.py, and for the first form from that bench's noise records read into a scratch script.
