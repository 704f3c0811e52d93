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
.param cas_b0 = 1  cas_b1 = 0  cas_b2 = 0
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 0  lin_b1 = 0  lin_b2 = 0  lin_b3 = 0

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
.param w = {2*3.141592653589793*f0}

* lagging limiter
Rin    inp  inn  50
Ecopy  copy vss  inp  inn  1
Vsense copy cq   0
Cq     cq   vss  1p
Hquad  quad vss  Vsense {1/(w*1p)}
Bangle angle vss v = 15*(v(inp,inn)^2 + v(quad)^2)
Blag   lag  vss  v = v(inp,inn)*cos(v(angle)) - v(quad)*sin(v(angle))
Bout   out  vss  v = 0.5*tanh(4*v(lag)/0.5)

* probed nets
Rxp    xp   vss  1k
Rxn    xn   vss  1k
Routp  outp vss  1k
Routn  outn vss  1k
Rvbcs  vbcs vss  1k
Rsd    sd   vss  1k
Rxl    xl   vss  1k

* supply
Rq     vdd  vss  180
* Newton's start levels need an element on each node in KLU
Rstart_vbcs vbcs 0 1meg
Rstart_vcas vcas 0 1meg
Rstart_xp   xp   0 1meg
Rstart_xn   xn   0 1meg
.ends driver_core

*******************************************************************************
* Ideal baluns
*******************************************************************************
Vinp   p1   inp  0
Vinn   inn  0    0
Eout   p2   0    xdut.out 0 1
