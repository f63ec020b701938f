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
L 4 -90 -170 90 -170 {}
L 4 90 -170 90 170 {}
L 4 90 170 -90 170 {}
L 4 -90 170 -90 -170 {}
L 4 90 -150 110 -150 {}
L 4 90 -130 110 -130 {}
L 4 90 -100 110 -100 {}
L 4 90 -80 110 -80 {}
L 4 90 -60 110 -60 {}
L 4 90 -40 110 -40 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 90 40 110 40 {}
L 4 90 60 110 60 {}
L 4 90 100 110 100 {}
L 4 90 130 110 130 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
B 5 107.5 -152.5 112.5 -147.5 {name=IVGAI dir=out}
B 5 107.5 -132.5 112.5 -127.5 {name=IVGAQ dir=out}
B 5 107.5 -102.5 112.5 -97.5 {name=IBUFIP dir=out}
B 5 107.5 -82.5 112.5 -77.5 {name=IBUFIN dir=out}
B 5 107.5 -62.5 112.5 -57.5 {name=IBUFQP dir=out}
B 5 107.5 -42.5 112.5 -37.5 {name=IBUFQN dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=IDETI dir=out}
B 5 107.5 7.5 112.5 12.5 {name=IDETQ dir=out}
B 5 107.5 37.5 112.5 42.5 {name=IPTAT dir=out}
B 5 107.5 57.5 112.5 62.5 {name=ISINK dir=inout}
B 5 107.5 97.5 112.5 102.5 {name=VB dir=out}
B 5 107.5 127.5 112.5 132.5 {name=ready dir=out}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {IVGAI} 85 -157 0 1 0.2 0.2 {}
T {IVGAQ} 85 -137 0 1 0.2 0.2 {}
T {IBUFIP} 85 -107 0 1 0.2 0.2 {}
T {IBUFIN} 85 -87 0 1 0.2 0.2 {}
T {IBUFQP} 85 -67 0 1 0.2 0.2 {}
T {IBUFQN} 85 -47 0 1 0.2 0.2 {}
T {IDETI} 85 -17 0 1 0.2 0.2 {}
T {IDETQ} 85 3 0 1 0.2 0.2 {}
T {IPTAT} 85 33 0 1 0.2 0.2 {}
T {ISINK} 85 53 0 1 0.2 0.2 {}
T {VB} 85 93 0 1 0.2 0.2 {}
T {ready} 85 123 0 1 0.2 0.2 {}
T {VDD} 5 -165 0 0 0.2 0.2 {}
T {VSS} 5 150 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 95 -185 0 0 0.2 0.2 {}
