Jarnic gm/ID of one finger of each matched device at its working current, diode-connected (doc/layout.md)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option num_threads=1
i1 0 a 96u
xm1 a a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
i2 0 b 31.4u
xm2 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
vdd vdd 0 1.8
i3 c 0 11.5u
xm3 c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
i4 d 0 3.2u
xm4 d d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4
.control
op
print @m.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xm1.msky130_fd_pr__nfet_01v8[id]
print @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xm4.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
