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
B 5 -102.5 -42.5 -97.5 -37.5 {name=A1 dir=inout}
T {A1} -75 -47 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A2 dir=inout}
T {A2} -75 -27 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=B1 dir=inout}
T {B1} 75 -47 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=B2 dir=inout}
T {B2} 75 -27 0 1 0.2 0.2 {}
L 4 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VSS} -10 50 0 0 0.2 0.2 {}
T {@symname} -60 -65 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
