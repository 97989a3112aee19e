* jarnic_det unit bench: conversion k, square-law error, ripple, settling, tester load, input load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/jarnic_det.spice
.include build/jarnic_tbus.spice
* Tolerances are tight because the detector reads a few mV on a 1.2 V level. With the
* default reltol of 1e-3, k came out about 10 % high and the gate showed a false DC shift.
.options num_threads=1 reltol=1e-5 vntol=1e-8 abstol=1e-14
.param vsup=1.8 idet=10u
.temp 27

vdd vdd 0 {vsup}
vbias vbias 0 {vsup}

* IDET from a PMOS mirror on its own supply
iref pbias 0 {idet}
xpdiode pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout1 idet1 pbias vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 idet2 pbias vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout3 idet3 pbias vbias vbias sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable through 1 kohm
ven en_src 0 {vsup}
venb enb_src 0 0
ren en_src en 1k
renb enb_src enb 1k

* 900 MHz tone on the RFOUT level: off, 79 mV, 25 mV, 10 mV, off at the pin.
* The 79 mV step lasts 5 us because the tester-loaded outputs settle with about 0.8 us.
.param freq=900e6
.func envelope(t) {pwl(t, 0,0, 0.5u,0, 0.501u,0.0923, 5.5u,0.0923, 5.501u,0.0292, 7.5u,0.0292,
+ 7.501u,0.01168, 9.5u,0.01168, 9.501u,0, 1,0)}
bsrc1 src1 0 v=0.6+envelope(time)*sin(2*pi*freq*time)
bsrc2 src2 0 v=0.6+envelope(time)*sin(2*pi*freq*time)

* RFOUT source: about 1.5 mS and the 150 fF mixer input
rsrc1 src1 in1 667
cmix1 in1 0 150f
rsrc2 src2 in2 667
cmix2 in2 0 150f

* detector with open outputs
xdet1 vdd 0 in1 idet1 en enb det1 dum1 jarnic_det

* detector read by the tester: each output through its own bus, 1 Mohm and 10.5 pF
xdet2 vdd2 0 in2 idet2 en enb det2 dum2 jarnic_det
vdd2 vdd2 0 {vsup}
vvrep vrep 0 0.7
vsel_on sel_on 0 {vsup}
vsel_off sel_off 0 0
xbus_det vdd2 0 det2 dum2 vrep sel_on sel_off sel_off sel_on sel_off sel_on test_det jarnic_tbus
xbus_dum vdd2 0 det2 dum2 vrep sel_off sel_on sel_on sel_off sel_off sel_on test_dum jarnic_tbus
rtest_det test_det 0 1meg
ctest_det test_det 0 10.5p
rtest_dum test_dum 0 1meg
ctest_dum test_dum 0 10.5p

* input admittance probe
xdet3 vdd3 0 in3 idet3 en enb det3 dum3 jarnic_det
vdd3 vdd3 0 {vsup}
vin3 in3 0 dc 0.6 ac 1

.control
set num_threads=1

* operating point
op
let vsup = v(vdd)
set rail = $&vsup
let idet_v = v(idet1)
let idet_headroom_v = vsup - v(idet1)
let det_dc_v = v(det1)
let idd_on_ua = -1e6*i(vdd)
echo idet_v = $&idet_v
echo idet_headroom_v = $&idet_headroom_v
echo det_dc_v = $&det_dc_v
echo idd_on_ua = $&idd_on_ua

* input capacitance at 900 MHz, on and off
ac lin 1 900e6 900e6
let cin_on_ff = 1e15*imag(-i(vin3))/(2*pi*900e6)
echo cin_on_ff = $&cin_on_ff
alter ven dc = 0
alter venb dc = $rail
op
let idd_off_ua = -1e6*i(vdd)
let det_off_v = v(det1)
let dum_off_v = v(dum1)
echo idd_off_ua = $&idd_off_ua
echo det_off_v = $&det_off_v
echo dum_off_v = $&dum_off_v
ac lin 1 900e6 900e6
let cin_off_ff = 1e15*imag(-i(vin3))/(2*pi*900e6)
echo cin_off_ff = $&cin_off_ff
alter ven dc = $rail
alter venb dc = 0

* tone run
tran 20p 11.5u 0 37p
let pi2f = 2*pi*900e6
let diff1 = v(dum1)-v(det1)
let diff2 = v(test_dum)-v(test_det)

* pin amplitude from one DFT bin over 360 cycles
let sin_in = v(in1)*sin(pi2f*time)
let cos_in = v(in1)*cos(pi2f*time)
meas tran sin79 integ sin_in from=5.0u to=5.4u
meas tran cos79 integ cos_in from=5.0u to=5.4u
meas tran sin25 integ sin_in from=7.0u to=7.4u
meas tran cos25 integ cos_in from=7.0u to=7.4u
meas tran sin10 integ sin_in from=9.0u to=9.4u
meas tran cos10 integ cos_in from=9.0u to=9.4u
let amp79 = 2/0.4u*sqrt(sin79^2+cos79^2)
let amp25 = 2/0.4u*sqrt(sin25^2+cos25^2)
let amp10 = 2/0.4u*sqrt(sin10^2+cos10^2)

* difference before, during and after the tone
meas tran base avg diff1 from=0.3u to=0.5u
meas tran on79 avg diff1 from=5.3u to=5.5u
meas tran on25 avg diff1 from=7.3u to=7.5u
meas tran on10 avg diff1 from=9.3u to=9.5u
meas tran after avg diff1 from=11.3u to=11.5u
let k79 = (on79-base)/amp79^2
let k25 = (on25-base)/amp25^2
let k10 = (on10-base)/amp10^2
let dv25_mv = 1000*(on25-base)
let dv79_mv = 1000*(on79-base)
let square_law_db = 10*log10(k79/k25)
let return_uv = 1e6*(after-base)
let amp25_mv = 1000*amp25
let amp79_mv = 1000*amp79
echo amp25_mv = $&amp25_mv
echo amp79_mv = $&amp79_mv
echo dv25_mv = $&dv25_mv
echo dv79_mv = $&dv79_mv
echo k10 = $&k10
echo k25 = $&k25
echo k79 = $&k79
echo square_law_db = $&square_law_db
echo return_uv = $&return_uv

* ripple at 79 mV, half the peak-to-peak, taken about the mean to keep its resolution
meas tran det_mean avg v(det1) from=5.45u to=5.5u
meas tran dum_mean avg v(dum1) from=5.45u to=5.5u
let det_ac = v(det1) - det_mean
let dum_ac = v(dum1) - dum_mean
meas tran det_pp pp det_ac from=5.45u to=5.5u
meas tran dum_pp pp dum_ac from=5.45u to=5.5u
let ripple_det_uv = 1e6*det_pp/2
let ripple_dum_uv = 1e6*dum_pp/2
echo ripple_det_uv = $&ripple_det_uv
echo ripple_dum_uv = $&ripple_dum_uv

* settling to 0.1 mV after the 79 mV tone starts
let settle_level = on79 - 1e-4
meas tran settled when diff1=$&settle_level cross=last from=0.5u to=5.5u
let settle_us = 1e6*(settled-0.5u)
echo settle_us = $&settle_us

* tester load: offset and conversion seen at TEST, after the 79 mV step only
* because the loaded outputs settle with about 0.8 us
meas tran base_t avg diff2 from=0.3u to=0.5u
meas tran on79_t avg diff2 from=5.3u to=5.5u
let load_offset_uv = 1e6*(base_t-base)
let load_dv79_pct = 100*((on79_t-base_t)/(on79-base)-1)
echo load_offset_uv = $&load_offset_uv
echo load_dv79_pct = $&load_dv79_pct
let settle_level_t = on79_t - 1e-4
meas tran settled_t when diff2=$&settle_level_t cross=last from=0.5u to=5.5u
let settle_loaded_us = 1e6*(settled_t-0.5u)
echo settle_loaded_us = $&settle_loaded_us
.endc
.end
