Jarnic sparam bench: two-port from 10 MHz to 10 GHz for Rollett K and |Delta|
.include cells/jarnic.spice
xdut vdd 0 rfin rfout test pd tsel1 tsel0 jarnic
vdd vdd 0 {vdd}

* both ports DC-blocked, so the port resistances leave the bias alone
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblk1 p1 rfin 100p
cpad rfin 0 0.5p
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblk2 p2 rfout 100p
cmix rfout 0 150f

rtester test 0 1meg
ctester test 0 10.5p
rpd 0 pd 1k
rtsel1 0 tsel1 1k
rtsel0 0 tsel0 1k

.control
op
let rfout_op_v = v(rfout)
let rfin_op_v = v(rfin)
print rfout_op_v rfin_op_v
sp dec 20 10e6 10e9
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
