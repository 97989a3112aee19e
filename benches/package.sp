* Jarnic on its package: one bond wire on each rail to a decoupled board
.include cells/jarnic.spice
xdut vdd_die vss_die rfin rfout test pd tsel1 tsel0 jarnic

* Board rails are the ideal vdd and node 0. make package-sweep sets lbond with --at, which signoff
* writes after the deck, so this default is the one value to change.
.param lbond = 0.5n
lvdd vdd vdd_bond {lbond}
rvdd vdd_bond vdd_die 0.1
lvss vss_die vss_bond {lbond}
rvss vss_bond 0 0.1
