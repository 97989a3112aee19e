Jarnic package sparam bench: two-port from 10 MHz to 10 GHz on the bond wires, for Rollett K and |Delta|
.include benches/package.sp
vdd vdd 0 {vdd}
.csparam lbond_nh = {lbond * 1e9}

* port 1 on the board, port 2 at the mixer input on the die, both DC-blocked
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblk1 p1 rfin 100p
cpad rfin vss_die 0.5p
vport2 p2 vss_die dc 0 ac 0 portnum 2 z0 50
cblk2 p2 rfout 100p
cmix rfout vss_die 150f

rtester test 0 1meg
ctester test 0 10.5p
rpd 0 pd 1k
rtsel1 0 tsel1 1k
rtsel0 0 tsel0 1k

.control
op
let rfout_op_v = v(rfout) - v(vss_die)
print lbond_nh rfout_op_v
sp dec 20 10e6 10e9
let Rbase = 50
wrs2p sparam_package.s2p
.endc
.end
