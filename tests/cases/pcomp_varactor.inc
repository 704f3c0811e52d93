*******************************************************************************
* pcomp_varactor.inc  tanh limiter with an input capacitance growing with drive
*******************************************************************************
* The input is 50 ohm in parallel with 1 pF + 60 pF/V2 times the square of
* its amplitude a, and v(p2) = 0.5 tanh(4 v(p1) / 0.5) follows the input
* node with no phase of its own. With the quadrature copy q = (dv/dt)/w,
* taken from a capacitor as in pcomp_lag.inc, v^2 + q^2 is a^2 at every
* instant, so the capacitance is linear at the fundamental. The input node
* lags the EMF by atan(w 25 ohm C), which grows with drive, while the
* output keeps its phase against the input node. The code is 0.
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
Cin    in   0    1p
Bcin   in   0    i = 60p*(v(in)^2 + v(quad)^2)*{w}*v(quad)
Bout   out  0    v = 0.5*tanh(4*v(in)/0.5)
Rxp    xp   0    1k
Rxn    xn   0    1k
Routp  outp 0    1k
Routn  outn 0    1k
Rq     vdd  0    180
.ends rf_core

Xdut   p1   p2   outp outn vlin vdd rf_core
