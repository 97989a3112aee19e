# Model intercept: the cubic's IM3 returns through the feedback capacitance

## What happened

The cubic a3/a1 was first set from the core's two-tone as (4/3) r / A^2, with r the IM3 under the tones at RFOUT and A the tone amplitude at RFIN, and placed on the model's drive (the RFIN voltage). The model then read -5.08 dBm against -5.42 dBm for the whole IP's two-tone at tt, 0.34 dB apart. Its RFIN tone matched the core's within 0.1 % (3.359 against 3.356 mV at -40 dBm), but its IM3 at RFOUT was 0.56 dB low. The IM3 that the cubic makes in the drive reaches RFOUT, returns to RFIN through the 70 fF feedback capacitance and goes round again, while the tones reach RFOUT as RFOUT over RFIN, which already holds that loop.

## Fix

The fit scales a3/a1 by the ratio of the two transfers, RFOUT over RFIN at 900 MHz against RFOUT over the drive at 890 and 920 MHz, both from the model's own equations between the 50 ohm source and the 150 fF load (jarnic.model.cubic_in_surroundings). The model then reads -5.43 dBm against -5.42 dBm at tt.

Note that the core's IM3 stands 56 to 165 degrees from its tones over the corners, so the core's distortion has memory, and the sign of a real cubic is taken from the real part alone. The intercept does not depend on that sign.

The figures come from `taskset -c 4,5 signoff sim signoff/jarnic.toml model --corner tt --samples 0 --out /tmp/model/tt` (model fitted on the extracted core, against the whole IP with the extracted core).
