* Wiring budget of the drawn core (doc/layout.md), for runs of the schematic core only. The row
* benches simulate the extracted core, which carries its own wiring.
cw_rfin rfin 0 80f
cw_rfout rfout 0 150f
cw_x xdut.xcore.x 0 100f
cw_g2 xdut.xcore.g2 0 100f
cw_g3 xdut.xcore.g3 0 50f
