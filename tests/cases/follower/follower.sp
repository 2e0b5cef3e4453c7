* ------------------------------------------------------------------------------
* follower.sp      Two-pole behavioural follower of the follower post tests
* ------------------------------------------------------------------------------

* tests/test_follower_post.py runs it with ngspice -b, which writes
* startup.txt, ac.txt and loop.txt in the three layouts that the post reads.
* The loop gain is T(f) = 1000 / ((1 + jf/1 kHz) (1 + jf/1.5 MHz)), broken
* between OUT and the inverting input by a Tian probe (Vi in series, Ii into X).

* ------------------------------------------------------------------------------
* Follower, IN stepped to 0.1 V at 0 by uic
* ------------------------------------------------------------------------------

VIN in 0 dc 0.1 ac 0
E1  n1 0 in fb 1000
R1  n1 n2 1k
C1  n2 0 {1 / (2 * 3.14159265358979 * 1k * 1k)}
E2  n3 0 n2 0 1
R2  n3 n4 1k
C2  n4 0 {1 / (2 * 3.14159265358979 * 1k * 1.5meg)}
E3  out 0 n4 0 1
Vi  x out dc 0 ac 0
Ii  0 x dc 0 ac 0
Rfb x fb 1m

.control
set num_threads=1

* Start-up, two vectors with their scale before each
tran 2n 10u 0 2n uic
wrdata startup.txt v(in) v(out)

* Closed loop, IN driven by ac 1: one complex vector, frequency, real, imaginary
alter VIN acmag=1
ac dec 20 13 1e8
wrdata ac.txt v(out)

* Loop gain by the Tian probe, voltage then current injection
alter VIN acmag=0
alter Vi acmag=1
ac dec 20 13 1e8
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 13 1e8
let a = 2 * (ac2.i(vi) * ac3.v(x) - ac2.v(x) * ac3.i(vi)) + ac2.v(x) + ac3.i(vi)
let T = -1 / (1 - 1 / a)
set wr_vecnames
wrdata loop.txt T
.endc
.end
