# A mirror dummy gated by its drain net

The startup row failed at ss_cold on the extracted core of the redrawn core (iref_ratio 0, `signoff run signoff/jarnic.toml`, tree of commit 7c23545), although the multiplier started and settled (settled ratio 0.99999). The bench refuses a start when iref rises above 1 % of its operating value while PD holds the bias dead through the supply ramp, and it read 1.17 % (0.66 mV at core_b_source, 5.4 us into the ramp, with VDD at 0.87 V). The release before read 0.02 %. The schematic read 0.001 % at the same corner, so the fault was in the drawing.

At that instant core_gate sat at 0.52 V. The PMOS mirror draws every device that cannot join its common-centroid array as pieces at the ends of its rows, and a piece with an odd finger count ends on its drain column. Its two outer dummies shared that column, so they sat on the drain net with their gates on it too: nine of them on core_gate (MP1, 15 fingers), and others on vb2_replica, VC1, VREF and IDET. LVS never sees such a dummy, because all its terminals are one net. But its gate faces the n-well, which is VDD, through its whole gate area (9 dummies of 2 by 4 um, about 0.6 pF), so the ramp dragged core_gate up faster than the weak clamp MN14 could hold it while ENB was still low, and MN3 conducted.

The outer dummies of an odd piece now have their gates and far columns on VDD (layout/jarnic_core.tcl, mirrorpiece). The first of them is then an off PMOS from the drain net to VDD, a real device for LVS, so jarnic_bias.sch carries one DUM_ device per net with one finger a piece: DUM_MP1 (9 fingers on core_gate), DUM_MP4 (8 on vb2_replica), DUM_MP5 (3 on VC1), DUM_MP7 (1 on VREF) and DUM_MP8 (3 on IDET). A change to the finger counts of the mirror changes the number of pieces, and LVS then names the net whose dummy count no longer matches.

After the change the dead ratio reads 0.33 % at ss_cold, 0.14 % at tt and 0.40 % at ff_hot (`signoff sim signoff/jarnic.toml startup --samples 0`, extracted core of commit ffca440), and the start holds. That is still about ten times the release before. The remaining lift was not traced to a net; the rows in 20 samples are in the README.
