v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 340 -100 340 -100 -20 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VDD dir=inout}
T {VDD} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VSS dir=inout}
T {VSS} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=EN dir=in}
T {EN} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=ENB dir=in}
T {ENB} -95 64 0 0 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=VB1 dir=out}
T {VB1} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=VB2 dir=out}
T {VB2} 95 24 0 1 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=VC1 dir=out}
T {VC1} 95 44 0 1 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=VC2 dir=out}
T {VC2} 95 64 0 1 0.2 0.2 {}
L 4 120 90 100 90 {}
B 5 117.5 87.5 122.5 92.5 {name=VBP dir=out}
T {VBP} 95 84 0 1 0.2 0.2 {}
L 4 120 110 100 110 {}
B 5 117.5 107.5 122.5 112.5 {name=VREF dir=out}
T {VREF} 95 104 0 1 0.2 0.2 {}
L 4 120 130 100 130 {}
B 5 117.5 127.5 122.5 132.5 {name=VREP dir=out}
T {VREP} 95 124 0 1 0.2 0.2 {}
L 4 120 150 100 150 {}
B 5 117.5 147.5 122.5 152.5 {name=ISRV dir=inout}
T {ISRV} 95 144 0 1 0.2 0.2 {}
L 4 120 170 100 170 {}
B 5 117.5 167.5 122.5 172.5 {name=IDET dir=inout}
T {IDET} 95 164 0 1 0.2 0.2 {}
L 4 120 190 100 190 {}
B 5 117.5 187.5 122.5 192.5 {name=pbias dir=out}
T {pbias} 95 184 0 1 0.2 0.2 {}
L 4 120 210 100 210 {}
B 5 117.5 207.5 122.5 212.5 {name=core_gate dir=out}
T {core_gate} 95 204 0 1 0.2 0.2 {}
L 4 120 230 100 230 {}
B 5 117.5 227.5 122.5 232.5 {name=core_b_source dir=out}
T {core_b_source} 95 224 0 1 0.2 0.2 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 60 -45 0 0 0.2 0.2 {}
