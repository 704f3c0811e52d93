*******************************************************************************
* pcomp_limiter.inc  tanh limiter with known inner waveforms
*******************************************************************************
* Behind a matched 50 ohm input, v(p2) = vs tanh(4 v(p1) / vs), where vs is
* 0.75 V at the chosen code (vlin 0.5 V) and 0.5 V at code 0. The inner
* nets are sines of known bias and amplitude that change with vlin. The
* supply draws 10 mA and 0.4 A/V2 times the square of the input amplitude,
* taken with a quadrature copy as in pcomp_lag.inc.
.param f0 = 1.85e9
.param lin_gain = 1  lin_offset = 0.2

.subckt bench_bias vdd vss vbcs vcas
Vxr    xr   vss  0.3
Rbcs   vbcs vss  1k
Rcas   vcas vss  1k
.ends bench_bias

.subckt rf_core in out outp outn vlin vdd
.param w = {2*3.141592653589793*f0}
Rin    in   0    50
Bsat   sat  0    v = 0.5 + 0.5*v(vlin)
Bout   out  0    v = v(sat)*tanh(4*v(in)/v(sat))
Bxp    xp   0    v = 0.3 + 0.6*v(vlin) + (0.5 - 0.4*v(vlin))*sin({w}*time)
Bxn    xn   0    v = 0.3 + 0.6*v(vlin) - (0.5 - 0.4*v(vlin))*sin({w}*time)
Boutp  outp 0    v = 2 + sin({w}*time)
Boutn  outn 0    v = 2 - sin({w}*time)
Ecopy  copy 0    in   0    1
Vsense copy cq   0
Cq     cq   0    1p
Hquad  quad 0    Vsense {1/(w*1p)}
Rq     vdd  0    180
Bdrive vdd  0    i = 0.4*(v(in)^2 + v(quad)^2)
.ends rf_core

Xdut   p1   p2   outp outn vlin vdd rf_core
