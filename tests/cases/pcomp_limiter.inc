*******************************************************************************
* pcomp_limiter.inc  tanh limiter with known inner waveforms
*******************************************************************************
* Behind a matched 50 ohm input, v(p2) = vs tanh(4 v(p1) / vs), where vs is
* 0.75 V at the chosen code 5 (vlin 0.5 V) and 0.5 V at code 0. The stand-in
* decodes vlin from its lin pins at 0.1 V a step, so the code reaches it only
* through the bench's pin sources. The inner nets are sines of known bias
* and amplitude that change with vlin, and the thin-oxide bias nodes hold
* vbcs_v, sd_v and xl_v. The supply draws 10 mA and 0.4 A/V2 times the
* square of the input amplitude, taken with a quadrature copy as in
* pcomp_lag.inc.
.param f0 = 1.85e9
.param cas_b0 = 1  cas_b1 = 0  cas_b2 = 0
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 1  lin_b1 = 0  lin_b2 = 1  lin_b3 = 0
.param vbcs_v = 0.7  sd_v = 0.5  xl_v = 0.6

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
.param w = {2*3.141592653589793*f0}

* linearizer gate from the code pins
Bvlin  vlin vss  v = 0.1*v(en)*(v(lin0) + 2*v(lin1) + 4*v(lin2) + 8*v(lin3))/(v(vdd)*v(vdd))

* limiter
Rin    inp  inn  50
Bsat   sat  vss  v = 0.5 + 0.5*v(vlin)
Bout   out  vss  v = v(sat)*tanh(4*v(inp,inn)/v(sat))

* probed nets
Bxp    xp   vss  v = 0.3 + 0.6*v(vlin) + (0.5 - 0.4*v(vlin))*sin({w}*time)
Bxn    xn   vss  v = 0.3 + 0.6*v(vlin) - (0.5 - 0.4*v(vlin))*sin({w}*time)
Boutp  outp vss  v = 2 + sin({w}*time)
Boutn  outn vss  v = 2 - sin({w}*time)
Vvbcs  vbcs vss  {vbcs_v}
Vsd    sd   vss  {sd_v}
Vxl    xl   vss  {xl_v}

* supply
Ecopy  copy vss  inp  inn  1
Vsense copy cq   0
Cq     cq   vss  1p
Hquad  quad vss  Vsense {1/(w*1p)}
Rq     vdd  vss  180
Bdrive vdd  vss  i = 0.4*(v(inp,inn)^2 + v(quad)^2)
* Newton's start levels need an element on each node in KLU
Rstart_vbcs vbcs 0 1meg
Rstart_vcas vcas 0 1meg
Rstart_xp   xp   0 1meg
Rstart_xn   xn   0 1meg
.ends driver_core

*******************************************************************************
* Ideal baluns
*******************************************************************************
* The drains carry the known sines, so the output balun takes the limiter's
* own output node.
Vinp   p1   inp  0
Vinn   inn  0    0
Eout   p2   0    xdut.out 0 1
