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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {INP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INP dir=inout}
L 7 -100 60 -80 60 {}
T {INN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=inout}
L 7 -100 80 -80 80 {}
T {OUTP} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTP dir=inout}
L 7 -100 100 -80 100 {}
T {OUTN} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OUTN dir=inout}
L 7 -100 120 -80 120 {}
T {VOCM} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VOCM dir=in}
L 7 80 0 100 0 {}
T {VCMFB} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCMFB dir=inout}
L 7 80 20 100 20 {}
T {PD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PD dir=in}
L 7 80 40 100 40 {}
T {PH3} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PH3 dir=in}
L 7 80 60 100 60 {}
T {PH3B} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=PH3B dir=in}
L 7 80 80 100 80 {}
T {PH4} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=PH4 dir=in}
L 7 80 100 100 100 {}
T {PH4B} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=PH4B dir=in}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 145 0 0 0.2 0.2 {}
