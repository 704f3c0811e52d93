*******************************************************************************
* idd_reference.inc  driver_core stand-in with a self-biased reference
*******************************************************************************
* The reference level r (node ref, 1 V at full current) obeys
* 1k C dr/dt = s (g(r) + start (1 - r)) - r with g(r) = 3 r^2 - 2 r^3 and s
* the enable pin over the supply. Without the start term r = 0 and r = 1
* are both stable, and with it r = 1 is the only state. At r = 1 each drain
* draws 7 mA through the bench's choke, vdd draws 1 mA + 0.1 mA a cas step
* + 0.01 mA a lin step, 15.59 mA in all at cas code 5 and lin code 9, and
* the interstage nodes rest at 0.45 V and 0.43 V. A drift in A/s adds a
* current that grows with time.
.param f0 = 1.85e9
.param cas_b0 = 1  cas_b1 = 0  cas_b2 = 1
.param lin_b0 = 1  lin_b1 = 0  lin_b2 = 0  lin_b3 = 1
.param start = 0.5  cref = 1p  drift = 0

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
* reference
Rref   ref  vss  1k
Cref   ref  vss  {cref}
Bref   vss  ref  i = 1m*max(0, min(1, v(en)/{vdd}))*(3*v(ref)^2 - 2*v(ref)^3 + {start}*(1 - v(ref)))

* gate feed
Rfp    inp  vss  10k
Rfn    inn  vss  10k

* supply
Bdp    outp vss  i = 7m*v(ref)
Bdn    outn vss  i = 7m*v(ref)
Bbias  vdd  vss  i = v(ref)*(1m + 0.1m*(v(cas0) + 2*v(cas1) + 4*v(cas2))/{vdd} + 0.01m*(v(lin0) + 2*v(lin1) + 4*v(lin2) + 8*v(lin3))/{vdd}) + {drift}*time

* interstage
Bxp    xp   vss  v = 0.45*v(ref)
Bxn    xn   vss  v = 0.43*v(ref)
.ends driver_core
