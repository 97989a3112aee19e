# Jarnic on its package

Jarnic has one VDD and one VSS pin, each bonded with one wire to a decoupled board. M1's and M2's source currents leave the die through that one VSS wire, so on its own the wire moves the die's ground with the signal and the channel noise, and the LNA reads that movement as input. A damped decoupling capacitor across the die's rails (jarnic_decap) gives those currents a return path on the die. With it, every package row holds at the six corners of signoff/jarnic.toml and at 0.25 to 1 nH a rail. Without it, the noise figure misses at ss_hot and the Rollett factor turns negative (doc/failures/41 to 43).

## Package model

benches/package.sp places the whole IP between its bond wires and the board, and benches/env_package.sp adds the source, loads and pin drivers. The board's supply is ideal and decoupled, and its ground is node 0.

| Element | Value | Between |
| --- | --- | --- |
| VDD bond wire | lbond (0.5 nH) and 0.1 ohm | board VDD and the die's VDD |
| VSS bond wire | lbond (0.5 nH) and 0.1 ohm | the die's VSS and the board's ground |
| Source and DC block | 50 ohm, 100 pF | board ground to RFIN |
| Pad | 0.5 pF | RFIN to the die's VSS |
| Mixer input | 150 fF | RFOUT to the die's VSS |
| Tester | 1 Mohm and 10.5 pF | TEST to the board's ground |
| Static pins | 1 kohm drivers | PD, TSEL1, TSEL0 from the board |

Gain, noise and the chain read RFIN and RFOUT against the die's VSS, as the mixer does. Read against the board's ground, the die's own bounce counts as signal. Without jarnic_decap the band gain then reads 0.79 dB low at tt and 0.64 dB low at ss_hot, and with it 0.13 and 0.11 dB low, none of which the mixer sees (the ac_package run decks of `make package-sweep` on 36a6d76 and of the runs of dc044f6 below, at 0.5 nH, edited to take v(rfout)/v(rfin) and run alone in ngspice, extracted core). S11 is taken on the board's side of the DC block, and the sparam bench puts port 1 on the board and port 2 across the mixer input on the die.

The inductance is one parameter, lbond, with its default in benches/package.sp. `signoff sim ... --at lbond=1n` writes its value after the deck, so it overrides the default, and each package deck prints lbond_nh to show the value it ran with. The package decks add no [[corner]], because a deck's own .param default would override a corner's value.

## Supply decoupling

The two wires and a capacitor across the die's rails form one series loop, with 2 lbond of inductance. An undamped capacitor of 30 to 280 pF puts that loop's resonance inside 0.3 to 0.96 GHz with a Q of 10 to 30, where it broke S11 (doc/failures/42-decoupling-resonance.md). A resonance above the band would need less than 14 pF at 1 nH a rail, which does not decouple at 900 MHz. So jarnic_decap sits the resonance below the band and damps it.

| Device | Size | Value | Why |
| --- | --- | --- | --- |
| MC, nfet_01v8 in inversion | 1152 fingers of 10 by 8 um (92,000 um2 of gate) | 0.73 nF | more than 0.56 nF keeps the loop's resonance under 0.3 GHz at 0.25 nH a rail |
| RD, res_generic_po | 48 um wide, 1 um long | 1.0 ohm at tt, 0.96 ohm at ff_hot, 1.27 ohm at ss_hot | sqrt(2 lbond / C) is 1.2 ohm at 0.5 nH, so the loop's Q stays near 1 |

With lbond at 0.25, 0.5 and 1 nH, the loop resonates at 264, 187 and 132 MHz with a Q of 0.7, 1.0 and 1.4. MC's gate is the plate, and its source, drain and body sit on VSS, so it needs no well. The kit models no gate tunnelling, so the capacitor adds nothing to the power-down current in simulation. The supply bench on commit dc044f6 reads 8.45 nA at tt and 334 nA at ss_hot in power-down (extracted core), as before. At ff_hot it reads 6.93 uA, and 7.03 uA in the same run deck with jarnic_decap taken out.

The cell is a schematic only. The drawn resistor must hold 1 ohm with its contacts, which the kit's model leaves out, and the capacitor's gate area is about half of the core's 648 by 273 um. The kit's MOS model is quasi-static, so the resistance of the capacitor's own channel is not simulated either. By hand it is about 0.25 ohm (a twelfth of each 10 by 8 um finger's channel resistance of about 3.3 kohm, contacted on both sides, over 1152 fingers), and it adds to the 1 ohm. The damped capacitors of doc/failures/42 cost about 0.09 dB of noise figure at ss_hot for each added ohm, so this is worth about 0.02 dB there. When the cell is drawn, its series resistance, contacts and channel together must stay near 1 ohm.

## Why decoupling

We weighed four mends against the figures of doc/failures/41. A second ground pin for M1 or M2 would change the core's netlist and layout, and the two grounds would share the p-substrate, so LVS would short them unless one is marked apart, and then the substrate between the taps would need its own model and bond wire. Two VSS wires in parallel on the one pin halve the inductance, but even with both rails at 0.25 nH and no decoupling the noise figure reads 4.5002 dB at ss_hot against 4.5, and K stays negative. More margin in the sizing would also change the core, which is drawn. Decoupling is a new leaf cell in the top, so it leaves the core and its LVS as they are.

## Rows on the package

Each figure below is from `signoff sim signoff/jarnic.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_hot_rlow --samples 0` on commit dc044f6, with jarnic_core extracted and the other blocks as schematics. lbond is 0.5 nH.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_hot_rlow |
| --- | --- | --- | --- | --- | --- | --- | --- |
| package_gain_band (dB) | 14 or more | 17.96 | 17.21 | 17.13 | 18.11 | 17.79 | 17.32 |
| package_s11_band (dB) | -9 or less | -11.84 | -10.29 | -9.78 | -12.55 | -11.79 | -11.47 |
| package_nf_900 (dB) | 4.5 or less | 3.11 | 2.84 | 4.34 | 2.31 | 3.69 | 3.85 |
| package_rollett_k | 1 or more | 3.65 | 4.00 | 4.16 | 3.29 | 3.53 | 3.58 |
| package_rollett_delta | 1 or less | 0.842 | 0.854 | 0.858 | 0.820 | 0.822 | 0.849 |
| package_function (dB) | 14 or more | 18.07 | 17.34 | 17.24 | 18.22 | 17.87 | 17.37 |
| package_quiet (mV) | 1 or less | 3.5e-5 | 1.3e-3 | 6.0e-4 | 9.0e-7 | 1.8e-5 | 2.9e-8 |

In 20 mismatch samples at ss_hot the package noise figure spreads from 4.26 to 4.41 dB with a sigma of 0.048 dB (row package_nf_mismatch, `signoff sim signoff/jarnic.toml noise_package --corner ss_hot --samples 20` on commit faebfa8, extracted core, 39 s of CPU time).

On ideal rails with jarnic_decap in place, the ac and noise benches read 17.95 dB, -11.70 dB and 3.12 dB at tt, and 17.12 dB, -9.75 dB and 4.33 dB at ss_hot. These are the figures of the CI run of 9952df9, so the capacitor moves nothing on ideal rails (`signoff sim` of ac and noise at tt, ss_hot and ff_hot on commit dc044f6, extracted core).

## Rail inductance

`make package-sweep` runs the four package benches at tt and ss_hot with lbond at 0.25, 0.5 and 1 nH, outside CI. It writes build/package_sweep.md and marks each missed row. "Rail peak" is the frequency of the greatest rail impedance from 10 MHz to 10 GHz, seen by a test current across the die's rails. "Rail ripple" is the die's supply, peak to peak, in the chain transient with the tone on.

With jarnic_decap (`make package-sweep` on commit 08e7218, extracted core):

| Corner | lbond | Band gain (dB) | S11 (dB) | NF (dB) | K | abs(Delta) | Chain gain (dB) | Rail peak | Rail in band | Rail ripple |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.25 nH | 17.96 | -11.68 | 3.15 | 3.63 | 0.846 | 18.07 | 1.03 ohm at 501 MHz | 1.03 ohm | 1.26 mV |
| tt | 0.5 nH | 17.96 | -11.84 | 3.11 | 3.65 | 0.842 | 18.08 | 1.52 ohm at 214 MHz | 1.37 ohm | 1.30 mV |
| tt | 1 nH | 17.96 | -12.30 | 3.05 | 3.68 | 0.831 | 18.08 | 2.56 ohm at 135 MHz | 1.39 ohm | 1.29 mV |
| ss_hot | 0.25 nH | 17.13 | -9.68 | 4.39 | 4.12 | 0.862 | 17.24 | 1.26 ohm at 2042 MHz | 1.23 ohm | 1.27 mV |
| ss_hot | 0.5 nH | 17.13 | -9.78 | 4.34 | 4.16 | 0.858 | 17.24 | 1.48 ohm at 251 MHz | 1.46 ohm | 1.34 mV |
| ss_hot | 1 nH | 17.13 | -10.09 | 4.26 | 4.18 | 0.846 | 17.24 | 2.33 ohm at 141 MHz | 1.60 ohm | 1.34 mV |

At 0.25 nH the loop's Q is under 1 and its impedance has no peak of its own: it rises to about the series resistance and stays flat, so the greatest value falls where the die's other capacitance takes over. The noise figure improves a little with more inductance. We take this to be the capacitor returning a larger share of the die's current as the wires' impedance grows.

Without decoupling (`make package-sweep` on commit 36a6d76, extracted core), the noise row misses at ss_hot at every inductance, and K misses everywhere:

| Corner | lbond | Band gain (dB) | S11 (dB) | NF (dB) | K | abs(Delta) | Chain gain (dB) | Rail peak | Rail in band | Rail ripple |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.25 nH | 17.93 | -13.09 | 3.29 | -0.23 (missed) | 0.859 | 18.04 | 64 ohm at 3727 MHz | 3.12 ohm | 3.72 mV |
| tt | 0.5 nH | 17.91 | -14.49 | 3.52 | -0.21 (missed) | 0.855 | 18.02 | 90 ohm at 2669 MHz | 6.49 ohm | 7.84 mV |
| tt | 1 nH | 17.87 | -14.75 | 4.31 | -0.12 (missed) | 0.840 | 17.97 | 105 ohm at 1977 MHz | 13.98 ohm | 17.0 mV |
| ss_hot | 0.25 nH | 17.10 | -10.38 | 4.5002 (missed) | -0.14 (missed) | 0.873 | 17.21 | 57 ohm at 3605 MHz | 3.15 ohm | 3.21 mV |
| ss_hot | 0.5 nH | 17.08 | -10.95 | 4.74 (missed) | -0.19 (missed) | 0.869 | 17.19 | 83 ohm at 2552 MHz | 6.60 ohm | 6.75 mV |
| ss_hot | 1 nH | 17.03 | -11.22 | 5.53 (missed) | -0.12 (missed) | 0.854 | 17.14 | 109 ohm at 1861 MHz | 14.56 ohm | 14.8 mV |

## Chain transient

chain_package powers the whole IP up through its wires from a 1 us supply ramp, in normal mode, and starts -30 dBm at 900 MHz at 20 us, as the chain bench does. A loop through the rails would show as a ringing or growing die supply, which K and abs(Delta) cannot see because they take the rails as part of the two-port. The row package_quiet holds RFOUT, against the die's VSS, to 1 mV peak to peak over the 0.5 us before the tone. It reads at most 1.3 uV at the six corners and 0.6 uV at ss_hot over the sweep. After the tone starts, the die's supply carries 1.15 to 1.36 mV of ripple at 900 MHz at every corner and inductance. Read from the raw file of the tt run (commit dc044f6), that ripple is 1.35 mV over the first 5 ns and 1.29 mV from 20 ns on, and no ringing shows. The chain gain lies within 0.13 dB of ac_package's gain at 900 MHz at every corner, as on ideal rails.

The fast corners, where the gain peaks, were run at the ends of the sweep too (`signoff sim signoff/jarnic.toml chain_package` and `sparam_package --corner ff_cold,ff_hot --at lbond=0.25n,1n --samples 0` on commit f79bab8, extracted core):

| Corner | lbond | RFOUT before the tone | Rail ripple | Chain gain | K | abs(Delta) |
| --- | --- | --- | --- | --- | --- | --- |
| ff_cold | 0.25 nH | 0.9 nV | 1.15 mV | 18.22 dB | 3.27 | 0.824 |
| ff_cold | 1 nH | 0.9 nV | 1.17 mV | 18.22 dB | 3.35 | 0.810 |
| ff_hot | 0.25 nH | 18 nV | 1.33 mV | 17.87 dB | 3.51 | 0.826 |
| ff_hot | 1 nH | 18 nV | 1.36 mV | 17.87 dB | 3.59 | 0.812 |

## What the integrator must provide

| Item | Requirement |
| --- | --- |
| VDD and VSS | one bond wire each, 0.25 to 1 nH and about 0.1 ohm, to a board supply decoupled at the pin |
| VSS | the macro's own wire, since the rows hold with nothing else returning through it |
| Mixer input | returns to the macro's VSS on the die, and reads RFOUT against it |
| RF source and DC block | on the board's ground |
| Pins | no new pin: jarnic_decap sits inside the macro between VDD and VSS |

Two wires in parallel on a rail halve its inductance, which the sweep covers down to 0.25 nH a rail.

## Benches

| Bench | Runs | Prints | CPU time at tt | minutes |
| --- | --- | --- | --- | --- |
| ac_package | .ac from 0.3 to 0.96 GHz, then the rail impedance from 10 MHz to 10 GHz | gain_min_db, s11_max_db, rail_peak_ohm, rail_peak_mhz, rail_band_ohm | 16.8 s | 1 |
| noise_package | .noise at 900 MHz, RFOUT against the die's VSS | nf_900_db | 15.8 s | 1 |
| sparam_package | .sp from 10 MHz to 10 GHz, then scikit-rf | k_min, delta_max | 15.7 s | 1 |
| chain_package | transient from power-up, tone from 20 us | gain_db, rfout_idle_mv, rail_tone_mv | 60.3 s | 4 |

The CPU times are user and system time of one `signoff sim signoff/jarnic.toml BENCH --corner tt --samples 0 -j 1` under /usr/bin/time on commit dc044f6, with signoff's own set-up of about 14 s included, and with one other ngspice run on the machine. The walls were 15 to 60 s. At the six corners with two runs at a time, the four benches took 18, 16, 20 and 136 s of wall time and 22, 20, 24 and 254 s of CPU time.
