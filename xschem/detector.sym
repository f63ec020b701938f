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
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=QP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=QN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IREFI dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IREFQ dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=DETI dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=DETQ dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {IP} -75 -67 0 0 0.2 0.2 {}
T {IN} -75 -47 0 0 0.2 0.2 {}
T {QP} -75 -27 0 0 0.2 0.2 {}
T {QN} -75 -7 0 0 0.2 0.2 {}
T {IREFI} -75 33 0 0 0.2 0.2 {}
T {IREFQ} -75 53 0 0 0.2 0.2 {}
T {DETI} 75 -47 0 1 0.2 0.2 {}
T {DETQ} 75 -27 0 1 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
