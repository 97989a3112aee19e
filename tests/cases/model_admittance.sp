* Known two-port for the model fit, writes forward.raw and reverse.raw as benches/model.py does
.options num_threads=1
.param gm_s = 0.1

* input 50 ohm and 1 pF, feedback 50 fF, output 100 ohm and 0.5 pF
rin rfin 0 50
cin rfin 0 1p
cfb rfin rfout 50f
rout rfout 0 100
cout rfout 0 0.5p

* transfer admittance gm_s with one pole at 2 GHz (1 kohm and 79.577 fF)
ecopy copy 0 rfin 0 1
rpole copy inner 1k
cpole inner 0 79.577f
gout rfout 0 inner 0 {gm_s}

v1 p1 0 dc 0 ac 1
c1 p1 rfin 1
v2 p2 0 dc 0 ac 0
c2 p2 rfout 1

.control
set num_threads=1
ac lin 67 0.3e9 0.96e9
write forward.raw v(rfin) v(rfout) i(v1) i(v2)
alter v1 acmag = 0
alter v2 acmag = 1
ac lin 67 0.3e9 0.96e9
write reverse.raw v(rfin) v(rfout) i(v1) i(v2)
.endc
.end
