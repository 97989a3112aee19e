# Device currents off by the finger width

Early sizing decks loaded the combined library without the kit's `set ngbehavior=hsa`. ngspice then read W as the width of one finger, so a 720 um load drawn as 360 fingers simulated as a far wider device, and the pfet_01v8 looked weaker than it is.

Every bench now runs through signoff, which writes the kit's start-up lines into its own .spiceinit. A deck run by hand needs a .spiceinit with `set ngbehavior=hsa` beside it. W is then the total width.
