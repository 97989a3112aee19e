v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
L 4 -100 90 -80 90 {}
L 4 -100 120 -80 120 {}
L 4 80 0 100 0 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -122.5 -97.5 -117.5 {name=DET dir=in sim_pinnumber=3}
B 5 -102.5 -92.5 -97.5 -87.5 {name=DUM dir=in sim_pinnumber=4}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VREP dir=in sim_pinnumber=5}
B 5 -102.5 -32.5 -97.5 -27.5 {name=S_DET dir=in sim_pinnumber=6}
B 5 -102.5 -2.5 -97.5 2.5 {name=S_DETB dir=in sim_pinnumber=7}
B 5 -102.5 27.5 -97.5 32.5 {name=S_DUM dir=in sim_pinnumber=8}
B 5 -102.5 57.5 -97.5 62.5 {name=S_DUMB dir=in sim_pinnumber=9}
B 5 -102.5 87.5 -97.5 92.5 {name=S_VREP dir=in sim_pinnumber=10}
B 5 -102.5 117.5 -97.5 122.5 {name=S_VREPB dir=in sim_pinnumber=11}
B 5 97.5 -2.5 102.5 2.5 {name=TEST dir=out sim_pinnumber=12}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.15 0.15 {}
T {VSS} 5 122 0 0 0.15 0.15 {}
T {DET} -75 -127 0 0 0.15 0.15 {}
T {DUM} -75 -97 0 0 0.15 0.15 {}
T {VREP} -75 -67 0 0 0.15 0.15 {}
T {S_DET} -75 -37 0 0 0.15 0.15 {}
T {S_DETB} -75 -7 0 0 0.15 0.15 {}
T {S_DUM} -75 23 0 0 0.15 0.15 {}
T {S_DUMB} -75 53 0 0 0.15 0.15 {}
T {S_VREP} -75 83 0 0 0.15 0.15 {}
T {S_VREPB} -75 113 0 0 0.15 0.15 {}
T {TEST} 75 -7 0 1 0.15 0.15 {}
