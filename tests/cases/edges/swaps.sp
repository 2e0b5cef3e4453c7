* ------------------------------------------------------------------------------
* swaps.sp      PWL gates of the dead-time and cover tests
* ------------------------------------------------------------------------------

* tests/test_edges.py runs it with ngspice -b, which writes swaps.txt. The
* rails are the later ones, VNEG to VDDA on the nfet gates and VSS to VPOS on
* the pfet gates.

* ------------------------------------------------------------------------------
* Rails
* ------------------------------------------------------------------------------

VNLO nlo 0 -0.4
VNHI nhi 0 3.3
VPLO plo 0 0
VPHI phi 0 4.0

* ------------------------------------------------------------------------------
* Gates, Q1 to Q2 near 1 us and Q2 to Q1 near 3 us
* ------------------------------------------------------------------------------

VG1N g1n 0 PWL(0 -0.4 100n -0.4 110n 3.3 1000n 3.3 1010n -0.4 3700n -0.4 3710n 3.3)
VG1P g1p 0 PWL(0  4.0 100n  4.0 110n 0   1004n 0   1024n  4.0 3705n  4.0 3715n 0)
VG2N g2n 0 PWL(0 -0.4 1503n -0.4 1513n 3.3 3012n 3.3 3032n -0.4)
VG2P g2p 0 PWL(0  4.0 1500n  4.0 1510n 0   3000n 0   3010n  4.0)
VG3N g3n 0 PWL(0  3.3 150n 3.3 160n -0.4 900n -0.4 910n 3.3 1600n 3.3 1610n -0.4
+                2802n -0.4 2832n 3.3 3795n 3.3 3805n -0.4)
VG3P g3p 0 PWL(0  0   150n 0   170n  4.0 905n  4.0 925n 0   1600n 0   1640n  4.0
+                2800n  4.0 2810n 0   3790n 0   3800n  4.0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 4000n 0 50n
wrdata swaps.txt v(g1n) v(g1p) v(g2n) v(g2p) v(g3n) v(g3p) v(nlo) v(nhi) v(plo) v(phi)
.endc
.end
