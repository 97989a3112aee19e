# Test-mode readings taken before the bus had settled

When the control logic moved from the hand-written netlist to the Yosys netlist, the testmode row at tt, -40 dBm went from 0.155 to 0.290 dB, with nothing changed in the analog blocks (`make testmode-mismatch` on commit 2d4d7f0 against the CI run of 6ffe412, both on the extracted core). The whole change sat in two of the four readings. DET with the tone off and DUM with the tone on both read 0.15 mV lower, and those were the two readings taken 3.7 us after a change of TSEL. The reading taken 7.7 us after its change did not move.

## Cause

An output of the detector that is not selected rests unloaded at about 1.198 V. Once selected, it falls by about 70 mV into the tester's 1 Mohm and 10.5 pF through the bus, and the tail of that fall is slow. With the new netlist, TEST after a switch from DUM to DET read (tt, no tone, a run of the testmode deck extended to 60 us):

| Time after the switch | TEST less its final value |
| --- | --- |
| 2 us | -3.9 mV |
| 3.85 us (the old reading) | -0.44 mV |
| 6 us | -0.04 mV |
| 8 us | -0.003 mV |

So the 4 us waits of the procedure, which a comment in the bench justified with a settling of 0.1 mV in 4.5 us, left about 0.4 mV in each reading after a switch, the whole of the reading budget of the architecture. The two logic netlists glitch DET_EN differently while both TSEL pins change (the hand-written one to 0 V for about 2 ns, the Yosys one to 1.09 V), and that was enough to move the tail by 0.15 mV. The one-point calibration had hidden the error at tt, because it absorbed whatever the tail left there.

## Fix

The procedure now reads DET and DUM with the tone off, then DUM and DET with the tone on, so that it changes TSEL only twice. Each reading after a change of TSEL waits 6 us. DUM takes no RF, so the reading of DUM with the tone on comes 2 us after the tone starts, and the tone still runs for 8 us in all, as before. The calibration was taken again with the new order (`make calibrate`), and the testmode rows, the budget and the mismatch run come from the new bench.
