jarnic_bias start-up from the forced dead state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.options num_threads=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/jarnic_bias.spice

* supply ramps in 10 us with EN low, EN rises at 12 us through 1 kohm
* DC values are the enabled state, which the reference .op uses
Vsupply vdd 0 DC {supply} PWL(0 0 10u {supply})
Vbias_meter vdd vdd_bias 0
Venable enable_source 0 DC {supply} PWL(0 0 12u 0 12.001u {supply})
Renable enable_source en 1k
Xinverter en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
Xbias vdd_bias 0 en enb rfin vb2 vc1 vc2 vbp vref vrep isrv idet pbias core_gate core_b_source jarnic_bias

* 50 ohm source, 100 pF block, pad
Vsource source 0 0
Rsource source source_r 50
Cblock source_r rfin 100p
Cpad rfin 0 0.5p

* M1 and its cascode
XM1 m1_drain rfin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XM1C x vc1 m1_drain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
Ex x 0 vdd 0 0.72

* M2 gate coupled from RFIN, its cascode, RFOUT held at VREF as the servo does
Ccouple rfin vb2 5p
XM2 m2_drain vb2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=140
XM2C rfout vc2 m2_drain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=140
Erfout rfout 0 vref 0 1
Crfout rfout 0 150f

* bleed
XRbleed1 vdd bleed_source 0 sky130_fd_pr__res_high_po_5p73 L=1
XRbleed2 vdd bleed_source 0 sky130_fd_pr__res_high_po_5p73 L=1
XMbleed rfout vbp bleed_source vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=220

* servo input gate, servo pin, detector diode
XMservo 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Eservo servo_pin 0 vdd 0 0.5
Vservo_meter servo_pin isrv 0
XMdetector idet idet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test bus gate on, into the tester
XMtest_n vrep vdd test 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtest_p vrep 0 test vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rtester test 0 1Meg
Ctester test 0 10.5p

.nodeset v(pbias)={supply-0.8} v(core_gate)=0.86 v(vc1)=1.3

.control
set num_threads=1

* reference operating point
op
let iref_op_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let rfin_op = v(rfin)
let vb2_op = v(vb2)
let vref_op = v(vref)
print iref_op_ua rfin_op

* ramp, hold, release
save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] i(vbias_meter) v(rfin) v(vb2) v(vref) v(en)
tran 10n 34u 0 20n
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let ratio = iref/(1e-6*op1.iref_op_ua)
let deviation = abs(ratio - 1)
meas tran ramp_ratio_max max ratio from=0 to=11.99u
meas tran idd_hold find i(vbias_meter) at=11.9u
meas tran idd_peak max i(vbias_meter) from=12u to=34u
meas tran ratio_end find ratio at=32u
meas tran deviation_end find deviation at=32u
meas tran last_out when deviation=0.05 cross=last
meas tran rfin_end find v(rfin) at=32u
meas tran vb2_end find v(vb2) at=32u
meas tran vref_end find v(vref) at=32u
let idd_en_low_ua = 1e6*idd_hold
let idd_peak_ma = 1e3*idd_peak
let iref_ratio = ratio_end
if ratio_end > 1
  let iref_ratio = 1/ratio_end
end
* 22 us means not within 5 % by the end of the run
let settle_us = 22
if deviation_end < 0.05
  let settle_us = 1e6*(last_out - 12e-6)
end
let rfin_error_mv = 1e3*(rfin_end - op1.rfin_op)
let vb2_error_mv = 1e3*(vb2_end - op1.vb2_op)
let vref_error_mv = 1e3*(vref_end - op1.vref_op)
print ramp_ratio_max idd_en_low_ua idd_peak_ma iref_ratio settle_us rfin_error_mv vb2_error_mv vref_error_mv
.endc
.end
