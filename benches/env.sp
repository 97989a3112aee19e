* Jarnic bench environment: the IP, its source, loads and pin drivers
.include cells/jarnic.spice
xdut vdd 0 rfin rfout test pd tsel1 tsel0 jarnic

* 50 ohm source, off-chip DC block, pad estimate
rs src blk 50
cblk blk rfin 100p
cpad rfin 0 0.5p

* mixer input and tester
cmix rfout 0 150f
rtester test 0 1meg
ctester test 0 10.5p

* static pins through 1 kohm
rpd pd_drive pd 1k
rtsel1 tsel1_drive tsel1 1k
rtsel0 tsel0_drive tsel0 1k
