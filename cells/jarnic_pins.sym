v {xschem version=3.4.5 file_version=1.2}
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
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=inout sim_pinnumber=3}
T {PD} -75 -47 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TSEL1 dir=inout sim_pinnumber=4}
T {TSEL1} -75 -7 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TSEL0 dir=inout sim_pinnumber=5}
T {TSEL0} -75 33 0 0 0.15 0.15 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
