# Dead-state check read 95 %

The startup bench at first reported the reference at 95 % of its operating value during the supply ramp with PD high. The transient ran with `uic`, and ngspice took the bench's `.nodeset` values as the initial state, so the beta multiplier started live at t = 0.

The transient now starts from its own operating point at VDD = 0, and the reference stays below 1e-5 of its value at every corner until PD falls.

Figures are from the schematic, run with `signoff sim signoff/jarnic.toml startup`.
