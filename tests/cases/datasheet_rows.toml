# Two rows for the datasheet table tests
[[spec]]
name = "gain_band"
figure = "ac.gain_min_db"
min = 14
unit = "dB"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"

[[spec]]
name = "nf_900"
figure = "noise.nf_900_db"
max = 4.5
unit = "dB"
