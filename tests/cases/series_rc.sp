* Series 50 ohm and 10 pF two-port, writes series_rc.s2p for the Touchstone tests
.options num_threads=1

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 mid 50
C1 mid p2 10p

.control
set num_threads=1
sp dec 5 10meg 10g
let Rbase = 50
wrs2p series_rc.s2p
.endc

.end
