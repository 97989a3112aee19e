v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 -130 150 130 150 {}
L 4 -130 -150 -130 150 {}
L 4 130 -150 130 150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
L 7 0 -170 0 -150 {}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
L 7 0 150 0 170 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=RFIN dir=inout}
L 7 -150 -120 -130 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=RFOUT dir=inout}
L 7 130 -120 150 -120 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=G2 dir=inout}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VC1 dir=inout}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VC2 dir=inout}
L 7 -150 0 -130 0 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VBP dir=inout}
L 7 -150 40 -130 40 {}
B 5 -152.5 77.5 -147.5 82.5 {name=VREF dir=inout}
L 7 -150 80 -130 80 {}
B 5 -152.5 117.5 -147.5 122.5 {name=ISRV dir=inout}
L 7 -150 120 -130 120 {}
B 5 147.5 -2.5 152.5 2.5 {name=EN dir=inout}
L 7 130 0 150 0 {}
B 5 147.5 37.5 152.5 42.5 {name=SOUT dir=inout}
L 7 130 40 150 40 {}
B 5 147.5 77.5 152.5 82.5 {name=LG dir=inout}
L 7 130 80 150 80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=X dir=inout}
L 7 130 -80 150 -80 {}
B 5 147.5 -42.5 152.5 -37.5 {name=G3 dir=inout}
L 7 130 -40 150 -40 {}
B 5 -82.5 167.5 -77.5 172.5 {name=D1 dir=inout}
L 7 -80 150 -80 170 {}
B 5 -42.5 167.5 -37.5 172.5 {name=D2 dir=inout}
L 7 -40 150 -40 170 {}
B 5 147.5 117.5 152.5 122.5 {name=ENB dir=inout}
L 7 130 120 150 120 {}
T {@symname} -50 -10 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
T {VDD} 5 -145 0 0 0.2 0.2 {}
T {VSS} 5 130 0 0 0.2 0.2 {}
T {RFIN} -125 -127 0 0 0.2 0.2 {}
T {RFOUT} 85 -127 0 0 0.2 0.2 {}
T {G2} -125 -87 0 0 0.2 0.2 {}
T {VC1} -125 -47 0 0 0.2 0.2 {}
T {VC2} -125 -7 0 0 0.2 0.2 {}
T {VBP} -125 33 0 0 0.2 0.2 {}
T {VREF} -125 73 0 0 0.2 0.2 {}
T {ISRV} -125 113 0 0 0.2 0.2 {}
T {EN} 105 -7 0 0 0.2 0.2 {}
T {SOUT} 95 33 0 0 0.2 0.2 {}
T {LG} 105 73 0 0 0.2 0.2 {}
T {X} 110 -87 0 0 0.2 0.2 {}
T {G3} 105 -47 0 0 0.2 0.2 {}
T {D1} -85 130 0 0 0.2 0.2 {}
T {D2} -45 130 0 0 0.2 0.2 {}
T {ENB} 100 113 0 0 0.2 0.2 {}
