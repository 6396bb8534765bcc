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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 7 -100 40 -80 40 {}
T {CLK} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
L 7 -100 60 -80 60 {}
T {PD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
L 7 -100 80 -80 80 {}
T {PH1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PH1 dir=out}
L 7 -100 100 -80 100 {}
T {PH1B} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PH1B dir=out}
L 7 -100 120 -80 120 {}
T {PH2} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PH2 dir=out}
L 7 -100 140 -80 140 {}
T {PH2B} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PH2B dir=out}
L 7 -100 160 -80 160 {}
T {PH3} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PH3 dir=out}
L 7 80 0 100 0 {}
T {PH3B} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=PH3B dir=out}
L 7 80 20 100 20 {}
T {PH4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=PH4 dir=out}
L 7 80 40 100 40 {}
T {PH4B} 75 34 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=PH4B dir=out}
L 7 80 60 100 60 {}
T {PM} 75 54 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=PM dir=out}
L 7 80 80 100 80 {}
T {PMB} 75 74 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=PMB dir=out}
L 7 80 100 100 100 {}
T {WAKE} 75 94 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=WAKE dir=out}
L 7 80 120 100 120 {}
T {WAKEB} 75 114 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=WAKEB dir=out}
L 7 80 140 100 140 {}
T {STROBE} 75 134 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=STROBE dir=out}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 185 0 0 0.2 0.2 {}
