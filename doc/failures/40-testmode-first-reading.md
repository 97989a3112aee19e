# Test-mode first reading taken before the chain had woken

After the reordering of doc/failures/39, the CI run of f8ab0e4 missed the testmode row at ss_cold, -40 dBm: 2.013 dB against at most 2. The budget (`python3 -m jarnic.testmode` on that run) put +0.93 dB in the detector term at ss_cold, where tt and ff_hot read -0.31 and -0.94 dB. At -30 dBm the same corner read a square-law term of -1.18 dB, where before the reordering it had been +0.35 dB. A term that is large at -40 dBm and that cancels at -30 dBm is a fixed offset in dV, not a change of the detector's constant.

## Cause

The reordered procedure read DET with the tone off at 11.7 to 12 us after the supply. The supply ramps in 1 us, and at ss_cold the bias and the servos were still settling there. A run of the same deck with no tone, extended to 40 us (the run deck of the CI run of f8ab0e4 at ss_cold, extracted core, run alone in ngspice), gave:

| Time | DET, loaded by the tester | RFOUT |
| --- | --- | --- |
| 10 us | 1.01197 V | 0.52955 V |
| 12 us | 1.00871 V | 0.46038 V |
| settled | 1.00574 V | 0.46307 V |

So DET_off was 3.0 mV above its settled value, and dV came out about 2.7 mV high on 12 mV. At tt the same reading was 0.34 mV high, which the calibration had absorbed. The wake_up row shows 10.8 us at ss_cold from PD falling, and the step of the procedure said that the start-up and wake-up rows showed settling within 12 us, which left no margin.

## Fix

The first reading now waits 20 us after the supply, the wake_up limit, and the rest of the procedure moves by 8 us: DUM_off at 26 us, the tone from 26 us, DUM_on at 28 us and DET_on at 34 us. The RF-off part of the run strides, so the run is only slightly longer. The bench prints det_drift_mv, how far DET on TEST still moves in the 0.6 us before its first reading, as the settling margin of that reading.

Runs of the same deck with DUM held selected from 12 to 30 us, with the tone from 18 us and without it (ss_cold and ss_hot_rlow, the same run decks), showed that the tone moves DUM too, by -0.32 mV at ss_cold and -0.83 mV at ss_hot_rlow, through the bias that the two detectors share. That shift is steady (the same to 0.005 mV from 4 to 12 us after the tone starts) and is common to DET and DUM, so the difference takes it out. DUM is within 0.04 mV (ss_cold) and 0.06 mV (ss_hot_rlow) of it 2 us after the tone starts, when DUM_on is read. The calibration was taken again with the new timing (`make calibrate`).

The same cause had made the worst sample of the mismatch run at tt, -40 dBm, before the fix: sample 2 read 0.904 dB with a dV of 13.88 mV, against 11.2 mV at nominal (`make testmode-mismatch` with the 12 us procedure and k = 16.6404 /V). With the first reading at 20 us, the same sample reads 0.090 dB with a dV of 11.36 mV, and the worst sample of the run is 0.166 dB (`make testmode-mismatch` on 9952df9, doc/test_procedure.md).
