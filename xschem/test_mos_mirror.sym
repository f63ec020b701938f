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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=inout}
T {IREF} -75 -47 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IOUT dir=inout}
T {IOUT} 75 -47 0 1 0.2 0.2 {}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} -10 50 0 0 0.2 0.2 {}
T {@symname} -60 -65 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
