* jarnic_tbus unit bench: on-state error into the tester load, off-state leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/jarnic_tbus.spice
.options num_threads=1
.param vsup=1.8
.temp 27

vdd vdd 0 {vsup}

* signal sources
vdet det 0 0.9
vdum dum 0 {vsup}
vvrep vrep 0 0.7

* select pins through 1 kohm
vs_det s_det_src 0 0
vs_detb s_detb_src 0 {vsup}
vs_dum s_dum_src 0 0
vs_dumb s_dumb_src 0 {vsup}
vs_vrep s_vrep_src 0 0
vs_vrepb s_vrepb_src 0 {vsup}
rs_det s_det_src s_det 1k
rs_detb s_detb_src s_detb 1k
rs_dum s_dum_src s_dum 1k
rs_dumb s_dumb_src s_dumb 1k
rs_vrep s_vrep_src s_vrep 1k
rs_vrepb s_vrepb_src s_vrepb 1k

xdut vdd 0 det dum vrep s_det s_detb s_dum s_dumb s_vrep s_vrepb test jarnic_tbus

* tester
rtester test 0 1meg
ctester test 0 10.5p

.control
set num_threads=1
op
let vsup = v(vdd)
set rail = $&vsup

* DET gate on, DUM at the rail and VREP at 0.7 V beside it
alter vs_det dc = $rail
alter vs_detb dc = 0
dc vdet 0.4 1.5 0.01
let error = 100*(v(det)-v(test))/v(det)
let ron = (v(det)-v(test))/(v(test)/1meg)
meas dc err_det_max_pct max error
meas dc err_det_min_pct min error
meas dc ron_det_max_ohm max ron
alter vs_det dc = 0
alter vs_detb dc = $rail

* DUM gate on
alter vdet dc = $rail
alter vs_dum dc = $rail
alter vs_dumb dc = 0
dc vdum 0.4 1.5 0.01
let error = 100*(v(dum)-v(test))/v(dum)
let ron = (v(dum)-v(test))/(v(test)/1meg)
meas dc err_dum_max_pct max error
meas dc err_dum_min_pct min error
meas dc ron_dum_max_ohm max ron
alter vs_dum dc = 0
alter vs_dumb dc = $rail

* VREP gate on
alter vdum dc = $rail
alter vs_vrep dc = $rail
alter vs_vrepb dc = 0
dc vvrep 0.4 1.5 0.01
let error = 100*(v(vrep)-v(test))/v(vrep)
let ron = (v(vrep)-v(test))/(v(test)/1meg)
meas dc err_vrep_max_pct max error
meas dc err_vrep_min_pct min error
meas dc ron_vrep_max_ohm max ron
alter vs_vrep dc = 0
alter vs_vrepb dc = $rail

* all gates off: normal mode (detector off, DET and DUM at the rail)
alter vdet dc = $rail
alter vdum dc = $rail
alter vvrep dc = 0.7
op
let test_normal_mv = 1000*v(test)
echo test_normal_mv = $&test_normal_mv

* all gates off: power-down (bias dead, VREP at ground)
alter vvrep dc = 0
op
let test_pd_mv = 1000*v(test)
echo test_pd_mv = $&test_pd_mv
.endc
.end
