** sp.sp  S-parameters of the RF core through ideal baluns
*******************************************************************************
* Bench values
*******************************************************************************
.include $ROOT/build/base/bench.inc

* defaults for a run by hand; the corner's values are set after these and win
.param vdd = 1.8  q_ind = 15  q_cap = 50  k_balun = 0.8

* KLU solves the extracted core about twice as fast as SPARSE.
.option klu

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

Xdut   inp  inn  outp outn vdd  0    en   lin3 lin2 lin1 lin0 cas2 cas1 cas0 driver_core

Xbout  p2   outp outn vdd  balun ldev={l_drain} rdev={r_drain} cdev={c_drain}
V2     p2   0    dc 0 ac 0 portnum 2 z0 50

*******************************************************************************
* Bias
*******************************************************************************
* The core biases itself. Until the serial register lands, the control pins
* are driven at VDD levels with the codes that the tool chose.
Vdd    vdd  0    {vdd}
Ven    en   0    {vdd}
Vlin3  lin3 0    {vdd*lin_b3}
Vlin2  lin2 0    {vdd*lin_b2}
Vlin1  lin1 0    {vdd*lin_b1}
Vlin0  lin0 0    {vdd*lin_b0}
Vcas2  cas2 0    {vdd*cas_b2}
Vcas1  cas1 0    {vdd*cas_b1}
Vcas0  cas0 0    {vdd*cas_b0}

* Newton starts from the tool's modelled levels of the labelled nets. From
* zero the extracted core falls back on source stepping at every operating
* point, about six times slower. Every node named here must exist.
.nodeset v(xdut.vbcs)={op_vbcs} v(xdut.vcas)={op_vcas} v(xdut.xp)={op_xp} v(xdut.xn)={op_xp}

*******************************************************************************
* Analyses
*******************************************************************************
.control
op
let xp_v = v(xdut.xp)
let xn_v = v(xdut.xn)
print xp_v xn_v
sp dec 100 0.1G 10G
wrdata sp_sweep.dat S_1_1 S_2_1 S_1_2 S_2_2
sp lin 1 $&fc $&fc
wrdata sp_carrier.dat S_1_1 S_2_1 S_1_2 S_2_2
ac lin 1 $&fc $&fc
wrdata ac_carrier.dat v(outp) v(outn)

* stability at the end codes of both DACs, every bit of a bus at 0 or 1;
* the file's first digit is the cas bus, the second the lin bus
foreach cas 0 1
  foreach lin 0 1
    alterparam cas_b0 = $cas
    alterparam cas_b1 = $cas
    alterparam cas_b2 = $cas
    alterparam lin_b0 = $lin
    alterparam lin_b1 = $lin
    alterparam lin_b2 = $lin
    alterparam lin_b3 = $lin
    reset
    sp dec 100 0.1G 10G
    wrdata sp_sweep_end{$cas}{$lin}.dat S_1_1 S_2_1 S_1_2 S_2_2
  end
end
.endc
.end
