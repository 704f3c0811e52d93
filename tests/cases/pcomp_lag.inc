*******************************************************************************
* pcomp_lag.inc  tanh limiter behind a phase lag growing with drive
*******************************************************************************
* Behind a matched 50 ohm input of amplitude a, the signal is delayed by
* 15 a^2 radians before v(p2) = 0.5 tanh(4 v / 0.5). With the quadrature
* copy q = (dv/dt)/w, v^2 + q^2 is a^2 at every instant, so the lag adds no
* harmonics and is exact at the fundamental. The code is 0.
* q is taken from the current of a capacitor on a copy of the input, since
* ddt() in a B-source lags by part of a time step and leaves v^2 + q^2
* rippling by a quarter at 32 points a period.
.param f0 = 1.85e9
.param lin_gain = 0  lin_offset = 0

.subckt bench_bias vdd vss vbcs vcas
Vxr    xr   vss  0.3
Rbcs   vbcs vss  1k
Rcas   vcas vss  1k
.ends bench_bias

.subckt rf_core in out outp outn vlin vdd
.param w = {2*3.141592653589793*f0}
Rin    in   0    50
Ecopy  copy 0    in   0    1
Vsense copy cq   0
Cq     cq   0    1p
Hquad  quad 0    Vsense {1/(w*1p)}
Bangle angle 0   v = 15*(v(in)^2 + v(quad)^2)
Blag   lag  0    v = v(in)*cos(v(angle)) - v(quad)*sin(v(angle))
Bout   out  0    v = 0.5*tanh(4*v(lag)/0.5)
Rxp    xp   0    1k
Rxn    xn   0    1k
Routp  outp 0    1k
Routn  outn 0    1k
Rq     vdd  0    180
.ends rf_core

Xdut   p1   p2   outp outn vlin vdd rf_core
