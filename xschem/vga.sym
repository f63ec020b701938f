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
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VCTLP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCTLN dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=IREF dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {INP} -75 -47 0 0 0.2 0.2 {}
T {INN} -75 -27 0 0 0.2 0.2 {}
T {VCTLP} -75 13 0 0 0.2 0.2 {}
T {VCTLN} -75 33 0 0 0.2 0.2 {}
T {IREF} -75 63 0 0 0.2 0.2 {}
T {OUTP} 75 -47 0 1 0.2 0.2 {}
T {OUTN} 75 -27 0 1 0.2 0.2 {}
T {VDD} 5 -85 0 0 0.2 0.2 {}
T {VSS} 5 70 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
