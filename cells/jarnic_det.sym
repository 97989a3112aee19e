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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 80 -30 100 -30 {}
L 4 80 30 100 30 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN dir=in sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IDET dir=inout sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in sim_pinnumber=5}
B 5 -102.5 47.5 -97.5 52.5 {name=ENB dir=in sim_pinnumber=6}
B 5 97.5 -32.5 102.5 -27.5 {name=DET dir=out sim_pinnumber=7}
B 5 97.5 27.5 102.5 32.5 {name=DUM dir=out sim_pinnumber=8}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
T {IN} -75 -57 0 0 0.15 0.15 {}
T {IDET} -75 -27 0 0 0.15 0.15 {}
T {EN} -75 13 0 0 0.15 0.15 {}
T {ENB} -75 43 0 0 0.15 0.15 {}
T {DET} 75 -37 0 1 0.15 0.15 {}
T {DUM} 75 23 0 1 0.15 0.15 {}
