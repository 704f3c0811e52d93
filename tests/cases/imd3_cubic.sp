** imd3_cubic.sp  cubic behavioural core with a delayed output
.param f0 = 1.85e9
.param a1 = 10  a3 = -50

* The input is terminated in 50 ohm, so v(p1) is half the source EMF. The
* matched line halves the cubic's output again and delays it by 2 ns, which
* turns the two products 22 degrees apart, so that one read at the other's
* frequency is caught.
Rin    p1    0     50
Bcubic cubic 0     v = {a1}*v(p1) + {a3}*v(p1)*v(p1)*v(p1)
Rout   cubic line  50
Tdelay line  0     p2   0    z0=50 td=2n
