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
B 5 -102.5 -62.5 -97.5 -57.5 {name=CA dir=inout}
T {CA} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BA dir=inout}
T {BA} -75 -47 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EA dir=inout}
T {EA} -75 -27 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=CB dir=inout}
T {CB} 75 -67 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=BB dir=inout}
T {BB} 75 -47 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=EB dir=inout}
T {EB} 75 -27 0 1 0.2 0.2 {}
L 4 0 90 0 110 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {VSS} -10 70 0 0 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} 85 -105 0 0 0.2 0.2 {}
