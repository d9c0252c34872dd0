* Unit resistor chains

* unit segment, 2.36 kOhm
* The PDK characterises res_high_po at w=1.41. The length sets the code map: l=9.05 (2.362 kOhm at
* tt) puts the codes that the corners and crossings need in the middle of the array's range, where
* l=9.65 (2.500 kOhm) left ff_hot_high short of code 0.
.subckt segment a b body
xsegment a b body sky130_fd_pr__res_high_po w=1.41 l=9.05
.ends segment

* R0, 9.45 kOhm
.subckt r0 a b body
x1 a n1 body segment
x2 n1 n2 body segment
x3 n2 n3 body segment
x4 n3 b body segment
.ends r0

* 1.25 R0
.subckt series5 a b body
xr0 a n1 body r0
x1 n1 b body segment
.ends series5

* 2 R0
.subckt series8 a b body
xr0_1 a n1 body r0
xr0_2 n1 b body r0
.ends series8

* 1.5625 R0, six in series then four in parallel
.subckt series6_parallel4 a b body
xr0 a n1 body r0
x1 n1 n2 body segment
x2 n2 n3 body segment
xp1 n3 b body segment
xp2 n3 b body segment
xp3 n3 b body segment
xp4 n3 b body segment
.ends series6_parallel4

* 4.75 R0
.subckt series19 a b body
xr0_1 a n1 body r0
xr0_2 n1 n2 body r0
xr0_3 n2 n3 body r0
xr0_4 n3 n4 body r0
x1 n4 n5 body segment
x2 n5 n6 body segment
x3 n6 b body segment
.ends series19

* 9.25 R0
.subckt series37 a b body
xr0_1 a n1 body r0
xr0_2 n1 n2 body r0
xr0_3 n2 n3 body r0
xr0_4 n3 n4 body r0
xr0_5 n4 n5 body r0
xr0_6 n5 n6 body r0
xr0_7 n6 n7 body r0
xr0_8 n7 n8 body r0
xr0_9 n8 n9 body r0
x1 n9 b body segment
.ends series37

* 5.889 R0, 22 segments in series, then two in series beside seven in series (14/9 of a segment)
.subckt series22_2par7 a b body
xr0_1 a n1 body r0
xr0_2 n1 n2 body r0
xr0_3 n2 n3 body r0
xr0_4 n3 n4 body r0
xr0_5 n4 n5 body r0
x1 n5 n6 body segment
x2 n6 m body segment
xa1 m a1 body segment
xa2 a1 b body segment
xb1 m b1 body segment
xb2 b1 b2 body segment
xb3 b2 b3 body segment
xb4 b3 b4 body segment
xb5 b4 b5 body segment
xb6 b5 b6 body segment
xb7 b6 b body segment
.ends series22_2par7
