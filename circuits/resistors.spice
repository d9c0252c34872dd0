* Unit resistor chains

* unit segment, 2.5 kOhm
* The PDK characterises res_high_po at w=1.41, and l=9.65 sets 2.50 kOhm at tt.
.subckt segment a b body
xsegment a b body sky130_fd_pr__res_high_po w=1.41 l=9.65
.ends segment

* R0, 10 kOhm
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

* 5.625 R0, 22 segments in series then two in parallel
.subckt series22_parallel2 a b body
xr0_1 a n1 body r0
xr0_2 n1 n2 body r0
xr0_3 n2 n3 body r0
xr0_4 n3 n4 body r0
xr0_5 n4 n5 body r0
x1 n5 n6 body segment
x2 n6 m body segment
x3 m b body segment
x4 m b body segment
.ends series22_parallel2
