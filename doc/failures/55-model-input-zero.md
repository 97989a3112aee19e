# The model's input admittance after CF shrank

On the redrawn core the model bench stopped at four of the six corners of signoff/jarnic.toml with "the fitted input admittance misses the record by 5.4 %" at tt and 8.3 to 9.2 % at ff_cold, ff_hot and ss_hot_rlow (`signoff run signoff/jarnic.toml`, tree of 7c23545), and at four cold crossings by 5.1 to 6.4 %. The bench refuses a fit that misses the record by more than 5 % anywhere in the band, so the rows iip3 and model_gain had no figure.

CF, Rf's coupling capacitor, went from 7.3 to 2.7 pF in the redraw, because S11 and NF at ss_hot chose it (doc/layout.md). The feedback conductance then rolls off below about 1/(2 pi Rf' CF), 13 to 36 MHz at the corners, and its tail reaches the band: at ff_hot the input susceptance falls from 3.14 mS at 0.3 GHz to 2.95 mS at 0.45 GHz before the input capacitance takes over. The model's input was a conductance with one pole beside a capacitance, which cannot fall with frequency.

Two ways were tried. CF at 3.6 pF still missed at ff (6.2 to 6.9 %), and at 5.4 pF the fit held but NF at ss_hot rose from 4.09 to 4.17 dB and NF at tt from 2.96 to 3.05 dB, over the stretch row (`signoff sim signoff/jarnic.toml model` and `noise --samples 0`, extracted core, CF changed alone). The model now carries the zero instead: the input conductance is gin_s times j f / (gin_zero_hz + j f) over its pole (jarnic/model.py, model/jarnic_lna.va, doc/model.md, and a test with a known zero in tests/test_model.py). The fit holds at every corner and crossing, and the model's gain lies within 0.063 dB of the transistors.
