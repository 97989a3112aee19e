* RC low-pass, writes rc_ascii.raw and rc_binary.raw for the raw reader tests
.options num_threads=1

Vin in 0 dc 0 sin(0 1 100meg) ac 1
R1 in out 1k
C1 out 0 1p

.control
set num_threads=1

* transient, real
tran 0.1n 50n 0 0.25n
set filetype=ascii
write rc_ascii.raw v(in) v(out)
set filetype=binary
write rc_binary.raw v(in) v(out)

* ac, complex, appended as a second plot
ac dec 5 1meg 10g
set appendwrite
set filetype=ascii
write rc_ascii.raw v(out) i(vin)
set filetype=binary
write rc_binary.raw v(out) i(vin)
.endc

.end
