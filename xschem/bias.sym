v {xschem version=3.4.8RC file_version=1.3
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
L 4 80 -140 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -140 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 0 -160 0 -140 {}
L 4 0 120 0 140 {}
B 5 97.5 -122.5 102.5 -117.5 {name=IVGAI dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=IVGAQ dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=IBUFIP dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=IBUFIN dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IBUFQP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IBUFQN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=IDETI dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IDETQ dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IPTAT dir=out}
B 5 97.5 57.5 102.5 62.5 {name=ISINK dir=out}
B 5 97.5 77.5 102.5 82.5 {name=VB dir=out}
B 5 97.5 97.5 102.5 102.5 {name=ready dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IVGAI} 75 -127 0 1 0.2 0.2 {}
T {IVGAQ} 75 -107 0 1 0.2 0.2 {}
T {IBUFIP} 75 -87 0 1 0.2 0.2 {}
T {IBUFIN} 75 -67 0 1 0.2 0.2 {}
T {IBUFQP} 75 -47 0 1 0.2 0.2 {}
T {IBUFQN} 75 -27 0 1 0.2 0.2 {}
T {IDETI} 75 -7 0 1 0.2 0.2 {}
T {IDETQ} 75 13 0 1 0.2 0.2 {}
T {IPTAT} 75 33 0 1 0.2 0.2 {}
T {ISINK} 75 53 0 1 0.2 0.2 {}
T {VB} 75 73 0 1 0.2 0.2 {}
T {ready} 75 93 0 1 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 100 0 0 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.25 0.25 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
