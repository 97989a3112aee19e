jarnic_bias operating point with the LNA devices as loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param supply=1.8
.options num_threads=1
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/jarnic_bias.spice

* supply, enable through 1 kohm, ENB from a kit inverter
Vsupply vdd 0 {supply}
Vbias_meter vdd vdd_bias 0
Venable enable_source 0 {supply}
Renable enable_source en 1k
Xinverter en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
Xbias vdd_bias 0 en enb rfin vb2 vc1 vc2 vbp vref vrep isrv idet pbias core_gate core_b_source jarnic_bias

* M1 and its cascode, node X held where the servo puts it
XM1 m1_drain rfin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
XM1C x vc1 m1_drain 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24
Ex x 0 vdd 0 0.72

* M2 and its cascode, RFOUT held at VREF as the servo does
XM2 m2_drain vb2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=210
XM2C rfout vc2 m2_drain 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=210
Erfout rfout 0 vref 0 1

* bleed with its degeneration
XRbleed1 vdd bleed_source 0 sky130_fd_pr__res_high_po_5p73 L=1
XRbleed2 vdd bleed_source 0 sky130_fd_pr__res_high_po_5p73 L=1
XMbleed rfout vbp bleed_source vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=220

* servo input gate, servo pin near VDD - 0.9 V, detector diode
XMservo 0 vref 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Eservo servo_pin 0 vdd 0 0.5
Vservo_meter servo_pin isrv 0
XMdetector idet idet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test bus gate into the tester
XMtest_n vrep vdd test 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtest_p vrep 0 test vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rtester test 0 1Meg
Ctester test 0 10.5p

* reference resistors for gm times Rf and the bias resistor
XRf_copy rf_probe 0 0 sky130_fd_pr__res_high_po_2p85 L=2.2
Vrf_probe rf_probe 0 1
XRb_copy rb_probe 0 0 sky130_fd_pr__res_high_po_0p69 L=13.5
Vrb_probe rb_probe 0 1

.nodeset v(pbias)={supply-0.8} v(core_gate)=0.86 v(vc1)=1.3

.control
set num_threads=1
op

* enabled, test bus on
let vb1 = v(rfin)
let vb2_v = v(vb2)
let vc1_v = v(vc1)
let vc2_v = v(vc2)
let vbp_v = v(vbp)
let vref_v = v(vref)
let vrep_v = v(vrep)
let isrv_ua = 1e6*i(vservo_meter)
let idet_ua = 1e6*@m.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_ua = 1e6*@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let idd_ua = 1e6*i(vbias_meter)
let i_m1_ma = 1e3*@m.xm1.msky130_fd_pr__nfet_01v8[id]
let i_m2_ma = 1e3*@m.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_bleed_ma = 1e3*@m.xmbleed.msky130_fd_pr__pfet_01v8_lvt[id]
let bleed_over_m2 = i_bleed_ma/i_m2_ma
let rf_ohm = -1/i(vrf_probe)
let gm1_rf = @m.xm1.msky130_fd_pr__nfet_01v8[gm]*rf_ohm
let gm2_rf = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*rf_ohm
let m1_vds = v(m1_drain)
let m1_vds_ratio = v(m1_drain)/@m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vds = v(m2_drain)
let m2_vds_ratio = v(m2_drain)/@m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2c_vds_ratio = (v(rfout)-v(m2_drain))/@m.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_vdsat_sum = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]+@m.xm2c.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let rb_kohm = -1e-3/i(vrb_probe)
let startup_na = 1e9*@m.xbias.xmp14.msky130_fd_pr__pfet_01v8[id]
let startup_device_na = 1e9*@m.xbias.xmn22.msky130_fd_pr__nfet_01v8[id]
print vb1 vb2_v vc1_v vc2_v vbp_v vref_v vrep_v isrv_ua idet_ua iref_ua idd_ua
print i_m1_ma i_m2_ma i_bleed_ma bleed_over_m2 gm1_rf gm2_rf
print m1_vds m1_vds_ratio m2_vds m2_vds_ratio m2c_vds_ratio m2_vdsat_sum rb_kohm startup_na startup_device_na

* tester unplugged
alter rtester = 1e12
op
let vrep_drop_mv = 1e3*(op2.vrep - op1.vrep)
let tester_ua = 1e6*(op1.test/1e6)
print vrep_drop_mv tester_ua

* disabled
alter rtester = 1e6
alter venable dc = 0
op
let idd_en_low_ua = 1e6*i(vbias_meter)
let off_pbias = v(pbias)
let off_core_gate = v(core_gate)
let off_vb1 = v(rfin)
let off_vb2 = v(vb2)
let off_vc1 = v(vc1)
let off_vc2 = v(vc2)
let off_vbp = v(vbp)
let off_vref = v(vref)
let off_vrep = v(vrep)
let off_isrv_ua = 1e6*i(vservo_meter)
let off_idet_ua = 1e6*@m.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[id]
print idd_en_low_ua off_pbias off_core_gate off_vb1 off_vb2 off_vc1 off_vc2 off_vbp off_vref off_vrep off_isrv_ua off_idet_ua
.endc
.end
