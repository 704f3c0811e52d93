** pcomp.sp  transient power sweeps of the RF core through ideal baluns
*******************************************************************************
* Bench values
*******************************************************************************
.include $ROOT/build/base/bench.inc

* defaults for a run by hand; the corner's values are set after these and win
.param vdd = 1.8  q_ind = 15  q_cap = 50  k_balun = 0.8

* KLU runs the extracted core about 2.5 times faster than SPARSE, with the
* same results.
.option klu

.param w0 = {2*3.141592653589793*f0}
.csparam fc       = {f0}
.csparam lin_code = {lin_b0 + 2*lin_b1 + 4*lin_b2 + 8*lin_b3}

* EMF amplitude, set by the sweep through alterparam
.param emf = 1m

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
* Source, load, baluns and core
*******************************************************************************
* The sine is the EMF behind its 50 ohm resistor.
Vsrc   src  0    dc 0 ac 1 sin(0 {emf} {f0})
Rsrc   src  p1   50
Xbin   p1   gp   gn   0    balun ldev={l_gate} rdev={r_gate} cdev={c_gate}
* A DC block must not conduct, so its loss is a series resistance of X/Q.
Cbp    gp   bp   20p
Rbp    bp   inp  {1/(q_cap*w0*20p)}
Cbn    gn   bn   20p
Rbn    bn   inn  {1/(q_cap*w0*20p)}

Xdut   inp  inn  outp outn vdd  0    en   lin3 lin2 lin1 lin0 cas2 cas1 cas0 driver_core

Xbout  p2   outp outn vdd  balun ldev={l_drain} rdev={r_drain} cdev={c_drain}
Rload  p2   0    50

*******************************************************************************
* Bias
*******************************************************************************
* As in the sp bench, the control pins carry the tool's codes. Vdd feeds
* the core and the drains, so its current is the whole supply.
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
* Power sweeps
*******************************************************************************
.save v(src) v(p2) i(vdd) v(xdut.xp) v(xdut.xn) v(outp) v(outn)
.save v(xdut.vbcs) v(xdut.sd) v(xdut.xl)

* Each step starts from a fresh operating point by alterparam and reset: an
* operating point solved from the end of the previous transient can converge
* to a false solution with the balun inductors not shorted.
.control
* Settle and window are counted in carrier periods, steps in dB. Eight
* periods settle the baluns, and the slow drift of vcas left after them
* reads OP1dB less than 0.1 dB low against 20 periods at 64 points a period.
let settle   = 8
let window   = 2
let points   = 32
let step_db  = 1
let steps    = 40
let start_mw = 0.01

let period       = 1/fc
let sample       = period/points
let window_start = settle*period
let window_stop  = (settle + window)*period
let omega        = 2*pi*fc
set noinit
set wr_singlescale
set wr_vecnames

* sweep state
let pav      = vector(steps)
let pout     = vector(steps)
let phase    = vector(steps)
let idd      = vector(steps)
let lv_peak  = vector(steps)
let hv_peak  = vector(steps)
let emf      = 0
let gain     = 0
let gain0    = 0
let squeeze  = 0
let squeeze0 = 0
let p1db     = 0
let found    = 0
let index    = 0
let same     = 0

* the chosen code first, then code 0
foreach file pcomp_lin_on.dat pcomp_lin_off.dat
  if same = 0
    reset

    * EMF for the first output power from the small-signal gain
    ac lin 1 $&fc $&fc
    let emf = sqrt(2*50*start_mw*1e-3)/mag(v(p2))
    destroy all

    let found = 0
    let index = 0
    while index < steps
      alterparam emf = $&emf
      reset
      tran $&sample $&window_stop $&window_start $&sample

      * Vds peaks over the window points
      * The thin-oxide bias devices all have their source on vss: XMdiode
      * on vbcs, XMsink on sd and XMrep on xl. Every thick-oxide bias
      * device sits between vdd or vddb and vss, so it sees at most the
      * supply and is not probed.
      let core_peak = max(max(vecmax(abs(v(xdut.xp))), vecmax(abs(v(xdut.xn)))), vecmax(abs(v(xdut.xp) - v(xdut.xn))))
      let bias_peak = max(max(vecmax(abs(v(xdut.vbcs))), vecmax(abs(v(xdut.sd)))), vecmax(abs(v(xdut.xl))))
      let lv_peak[index] = max(core_peak, bias_peak)
      let hv_peak[index] = max(vecmax(abs(v(outp) - v(xdut.xp))), vecmax(abs(v(outn) - v(xdut.xn))))

      * fundamentals on an even grid, trapezoidal over whole periods
      linearize v(src) v(p2) i(vdd)
      let count = length(time)
      let ends  = vector(count)*0
      let ends[0] = 0.5
      let ends[count - 1] = 0.5
      let weight  = (1 - ends)/(count - 1)
      let carrier = exp(-j(omega*time))
      let source  = 2*count*mean(weight*v(src)*carrier)
      let output  = 2*count*mean(weight*v(p2)*carrier)
      let pav[index]   = 10*log10(mag(source)^2/(8*50)/1e-3)
      let pout[index]  = 10*log10(mag(output)^2/(2*50)/1e-3)
      let phase[index] = ph(output/source)*180/pi
      let idd[index]   = -1e3*count*mean(weight*i(vdd))
      destroy all

      * stop 3 dB past the input-referred 1 dB point
      let gain = pout[index] - pav[index]
      if index = 0
        let gain0 = gain
      end
      let squeeze = gain0 - gain
      if found = 0 & squeeze >= 1
        let found = 1
        let p1db  = pav[index - 1] + (1 - squeeze0)/(squeeze - squeeze0)*(pav[index] - pav[index - 1])
      end
      let squeeze0 = squeeze
      let index = index + 1
      if found = 1 & pav[index - 1] >= p1db + 3
        break
      end
      let emf = emf*10^(step_db/20)
    end
  end

  * one row a step
  setplot new
  let step      = vector(index)
  let pav_dbm   = pav[0, index - 1]
  let pout_dbm  = pout[0, index - 1]
  let phase_deg = phase[0, index - 1]
  let idd_ma    = idd[0, index - 1]
  let lv_vds_v  = lv_peak[0, index - 1]
  let hv_vds_v  = hv_peak[0, index - 1]
  wrdata $file pav_dbm pout_dbm phase_deg idd_ma lv_vds_v hv_vds_v
  destroy all

  * At code 0 the second sweep is the same circuit, so its rows are the first's.
  if lin_code = 0
    let same = 1
  end
  alterparam lin_b0 = 0
  alterparam lin_b1 = 0
  alterparam lin_b2 = 0
  alterparam lin_b3 = 0
end
.endc
.end
