# The chain bench at 37 ps steps

The chain bench held every step at 37 ps for 14 us, about 380,000 points, and a quiet CI machine needed 8 minutes of wall time for it. The tone now starts at 13 us, after the LNA has settled, and the transient has no maximum step. With the default truncation tolerance the tone got only 7.5 points a cycle and the gain routine refused the record. With trtol = 1 it gets enough, and the gain at tt is 18.221 dB against 18.228 dB with fixed 37 ps steps, in 17 s of CPU time instead of 201 s (`signoff sim signoff/jarnic.toml chain --corner tt`, schematic). The testmode bench takes the same options.
