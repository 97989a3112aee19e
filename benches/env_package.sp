* Jarnic package environment: the IP on its bond wires, its source, loads and pin drivers
.include benches/package.sp

* 50 ohm source and DC block on the board, pad on the die
rs src blk 50
cblk blk rfin 100p
cpad rfin vss_die 0.5p

* mixer input on the die, tester on the board
cmix rfout vss_die 150f
rtester test 0 1meg
ctester test 0 10.5p

* static pins through 1 kohm on the board
rpd pd_drive pd 1k
rtsel1 tsel1_drive tsel1 1k
rtsel0 tsel0_drive tsel0 1k
