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
.param cas_b0 = 1  cas_b1 = 0  cas_b2 = 0
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 0  lin_b1 = 0  lin_b2 = 0  lin_b3 = 0

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
.param w = {2*3.141592653589793*f0}

* varactor input and limiter
Rin    inp  inn  50
Ecopy  copy vss  inp  inn  1
Vsense copy cq   0
Cq     cq   vss  1p
Hquad  quad vss  Vsense {1/(w*1p)}
Cin    inp  inn  1p
Bcin   inp  inn  i = 60p*(v(inp,inn)^2 + v(quad)^2)*{w}*v(quad)
Bout   out  vss  v = 0.5*tanh(4*v(inp,inn)/0.5)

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
