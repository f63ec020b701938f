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
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DETI dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DETQ dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ready dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IPTAT dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=ISINK dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vctl_p dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vctl_n dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vint dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vref dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {DETI} -75 -47 0 0 0.2 0.2 {}
T {DETQ} -75 -27 0 0 0.2 0.2 {}
T {ready} -75 13 0 0 0.2 0.2 {}
T {IPTAT} -75 33 0 0 0.2 0.2 {}
T {ISINK} -75 63 0 0 0.2 0.2 {}
T {vctl_p} 75 -47 0 1 0.2 0.2 {}
T {vctl_n} 75 -27 0 1 0.2 0.2 {}
T {vint} 75 13 0 1 0.2 0.2 {}
T {vref} 75 33 0 1 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
