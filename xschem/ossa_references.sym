v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -20 {}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {PD} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
L 7 80 0 100 0 {}
T {VOCM} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VOCM dir=out}
L 7 80 20 100 20 {}
T {VCMI} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VCMI dir=out}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 65 0 0 0.2 0.2 {}
