* Distributed strip RC in the RC-CR arms against the kit model's lumped heads
* Study deck with ideal elements: one arm at tt, c_strip is two 4 x 8 um strips to the substrate
.param r_arm=268 c_arm=291f c_strip=7.6f c_load=50f segments=20

* One twentieth of a strip pair: series R, its capacitance split over both ends
.subckt segment a b
R1 a b {r_arm/segments}
C1 a 0 {c_strip/segments/2}
C2 b 0 {c_strip/segments/2}
.ends

.subckt line a b
X1 a n1 segment
X2 n1 n2 segment
X3 n2 n3 segment
X4 n3 n4 segment
X5 n4 n5 segment
X6 n5 n6 segment
X7 n6 n7 segment
X8 n7 n8 segment
X9 n8 n9 segment
X10 n9 n10 segment
X11 n10 n11 segment
X12 n11 n12 segment
X13 n12 n13 segment
X14 n13 n14 segment
X15 n14 n15 segment
X16 n15 n16 segment
X17 n16 n17 segment
X18 n17 n18 segment
X19 n18 n19 segment
X20 n19 b segment
.ends

* Lumped: half the strip capacitance at each head, as in the kit's model
VX1 x1 0 dc 0 ac 1
R1 x1 i1 {r_arm}
C1A x1 0 {c_strip/2}
C1B i1 0 {c_strip/2}
CI1 i1 0 {c_arm}
CLI1 i1 0 {c_load}
CQ1 x1 q1 {c_arm}
R2 q1 0 {r_arm}
C2A q1 0 {c_strip/2}
CLQ1 q1 0 {c_load}

* Distributed
VX2 x2 0 dc 0 ac 1
XLP x2 i2 line
CI2 i2 0 {c_arm}
CLI2 i2 0 {c_load}
CQ2 x2 q2 {c_arm}
XHP q2 0 line
CLQ2 q2 0 {c_load}

.control
set num_threads=1
ac lin 3 1e9 3e9
let lumped = 180/pi*ph(v(q1)/v(i1)) - 90
let distributed = 180/pi*ph(v(q2)/v(i2)) - 90
print frequency lumped distributed
.endc
.end
