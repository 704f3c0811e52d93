** sp.sp  S-parameters of the RF core through ideal baluns
*******************************************************************************
* Bench values
*******************************************************************************
.include $ROOT/build/base/bench.inc

* defaults for a run by hand; the corner's values are set after these and win
.param vdd = 1.8  q_ind = 15  q_cap = 50  k_balun = 0.8

.param w0 = {2*3.141592653589793*f0}
.csparam fc = {f0}

*******************************************************************************
* Balun
*******************************************************************************
* The port winding is in series with a capacitor that cancels its leakage
* inductance at the carrier. The centre-tapped device winding is two halves
* coupled to each other by k_balun, and each half is coupled to the port
* winding so that the whole device winding sees exactly k_balun. Inductors
* carry a series resistance of X/Q, capacitors a parallel one of Q/B.
.subckt balun port dp dn ct ldev=1n rdev=50 cdev=0
.param lport = {50*ldev/(k_balun*k_balun*rdev)}
.param lhalf = {ldev/(2*(1+k_balun))}
.param khalf = {k_balun*sqrt((1+k_balun)/2)}
.param cser  = {1/(w0*w0*(1-k_balun*k_balun)*lport)}
.param ctune = {1/(w0*w0*ldev) - cdev}
Cser   port a    {cser}
Rcser  port a    {q_cap/(w0*cser)}
Lport  a    b    {lport}
Rlport b    0    {w0*lport/q_ind}
Lp     dp   c    {lhalf}
Rlp    c    ct   {w0*lhalf/q_ind}
Ln     ct   d    {lhalf}
Rln    d    dn   {w0*lhalf/q_ind}
Kpn    Lp   Ln   {k_balun}
Kap    Lport Lp  {khalf}
Kan    Lport Ln  {khalf}
Ctune  dp   dn   {ctune}
Rctune dp   dn   {q_cap/(w0*ctune)}
.ends balun

*******************************************************************************
* Ports, baluns and core
*******************************************************************************
V1     p1   0    dc 0 ac 1 portnum 1 z0 50
Xbin   p1   gp   gn   0    balun ldev={l_gate} rdev={r_gate} cdev={c_gate}
* A DC block must not conduct, so its loss is a series resistance of X/Q.
Cbp    gp   bp   20p
Rbp    bp   inp  {1/(q_cap*w0*20p)}
Cbn    gn   bn   20p
Rbn    bn   inn  {1/(q_cap*w0*20p)}

Xdut   inp  inn  outp outn vbcs vcas vlin 0 rf_core

Xbout  p2   outp outn vdd  balun ldev={l_drain} rdev={r_drain} cdev={c_drain}
V2     p2   0    dc 0 ac 0 portnum 2 z0 50

*******************************************************************************
* Bias
*******************************************************************************
* Until the bias block is drawn into the core, the bench runs its schematic:
* the kept reference feeds the CS gates through the core's feed resistors and
* the replica at the default code holds vcas. The linearizer DAC is not drawn
* yet, so vlin is the replica's interstage level plus the code's offset, or
* vss at code 0, as the DAC will give it.
Vdd    vdd  0    {vdd}
Xbias  vdd  0    vbcs vcas bench_bias
Blin   vlinr 0   v = {lin_gain} * v(xbias.xr)
Vlin   vlin vlinr {lin_offset}

*******************************************************************************
* Analyses
*******************************************************************************
.control
op
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
print xp_v xn_v
let lin_vss = -v(vlinr)
let lin_vdd = vdd - v(vlinr)
set lin_vss = "$&lin_vss"
set lin_vdd = "$&lin_vdd"
sp dec 100 0.1G 10G
wrdata sp_sweep.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 $&fc $&fc
wrdata sp_carrier.dat S_1_1 S_2_1 S_1_2 S_2_2
ac lin 1 $&fc $&fc
wrdata ac_carrier.dat v(outp) v(outn)

* stability with the linearizer gate at vss and at vdd
alter vlin dc = $lin_vss
sp dec 100 0.1G 10G
wrdata sp_sweep_lin_off.dat S_1_1 S_2_1 S_1_2 S_2_2
alter vlin dc = $lin_vdd
sp dec 100 0.1G 10G
wrdata sp_sweep_lin_on.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
