# Power-down entered from normal mode kept M3 on

The datasheet gave 8.5 nA in power-down, from a supply bench that starts with PD high at the supply ramp. Entered from normal mode, power-down drew a thousand times more. A run of the whole IP with PD rising after 20 us of normal mode (a probe deck beside benches/supply.sp, `signoff sim` at tt on the extracted core of commit d3c0932) gave:

| Time after PD | Supply current |
| --- | --- |
| 25 us | 8.34 uA |
| 80 us | 8.23 uA |
| 380 us | 8.11 uA |

From the ramp the same deck read 8.33 nA. VB3 and G3 sat at 0.82 V and RFOUT at 0.35 V.

## Cause

With EN low the RFOUT servo's OTA loses its tail current, and nothing else drives VB3. Its 5 pF (MCB3) keeps the last level of normal mode, so M3 stays on and feeds RFOUT, and that current runs to VSS through the servo's sense divider (RLQ and RLQ2). The next wake-up starts from that charge too.

We compared every node of the IP 380 us after PD in the two entries. Apart from VB3, G3, RFOUT and the divider tap SLQ, the nodes that differed by more than a few millivolts carry no current: the inner nodes of the logic's stacked gates, the OTA tail nodes (TA to TD) and D2 and the replica drains, which the PD edge pushes below VSS. The detector and the test bus showed no difference of note.

## First fix and what it left

An NMOS on VB3 to VSS, gated by ENB (MVB3), brought the current down to the ramp's at ff_hot (6.926 uA both ways) and ss_hot (330 nA), but left a slow tail at tt: 70 nA 5 us after PD, 11.8 nA after 50 us and 8.97 nA after 200 us. The OTA's output PMOS (MPO) now ran into the clamp. Its gate NE floats with MNC2 off and comes up only as far as MPE's subthreshold current allows, so MPO kept a little gate drive for hundreds of microseconds. ISRV, the gate line of every servo tail, floats near VDD minus a threshold in the same way.

## Fix

Two PMOS gated by EN pull NE and ISRV to VDD in power-down (MPDNE, MPDSRV), beside the old pull-up on SOUT (MPD). With all three, the same deck at tt reads 13.1 nA 5 us after PD, 8.72 nA after 20 us and 8.36 nA after 50 us, against 8.29 nA from the ramp at the same time. The supply bench now enters power-down from the ramp, from normal mode and from the detector and replica modes, and row pd_entry holds the largest difference within 10 % of the ramp's current plus 0.5 nA (the derivation is in benches/supply.sp). The fault vb3_clamp_removed takes MVB3 out of the schematic and the layout. On a copy of commit 331a80f with that patch, the supply bench at tt read pd_entry_error = 6861 against at most 1. The startup bench now wakes the LNA a second time after 10 us of power-down entered from normal mode, and row wake_up takes the longer of the two wake-ups.
