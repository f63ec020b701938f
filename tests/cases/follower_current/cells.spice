* outbuf as extracted: follower pieces on OUTP and OUTN__1, one npn13G2 that is no follower
.subckt outbuf INP INN IREFP IREFN OUTP OUTN VDD VSS
XQP1 CP INP OUTP VSS npn13G2 Nx=2
XQP2 CP INP OUTP VSS
+ npn13G2 Nx=2
XQN1 CN INN OUTN__1 VSS npn13G2 Nx=2
XQN2 CN INN OUTN VSS npn13G2 Nx=2
XQX VDD CP GP VSS npn13G2 Nx=1
XM1 OUTP GP VSS VSS sg13_hv_nmos w=20u l=1u
.ends
.subckt detector IP IN QP QN IREFI IREFQ DETI DETQ VDD VSS
XQ1 VDD IP DETI VSS npn13G2 Nx=1
.ends
