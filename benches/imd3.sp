** imd3.sp  two-tone intermodulation of the RF core at 0 dBm
*******************************************************************************
* Bench values
*******************************************************************************
.include $ROOT/build/base/bench.inc

* defaults for a run by hand; the corner's values are set after these and win
.param vdd = 1.8  q_ind = 15  q_cap = 50  k_balun = 0.8

* KLU solves the extracted core about twice as fast as SPARSE.
.option klu

.param w0 = {2*3.141592653589793*f0}
.csparam f1 = {f0 - 5e6}
.csparam f2 = {f0 + 5e6}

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
* Tones, baluns and core
*******************************************************************************
* The control block sets the peak EMF of each tone.
.param tone_v = 1m
Vtone1 emf  mid  dc 0 ac 1 sin(0 {tone_v} {f0 - 5e6})
Vtone2 mid  0    dc 0 ac 0 sin(0 {tone_v} {f0 + 5e6})
Rsrc   emf  p1   50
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
* As in the sp bench, the control pins carry the tool's codes.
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
* Every tone sits on the 5 MHz grid (f1, f2, 2f1-f2 and 2f2-f1 are 369, 371,
* 367 and 373 times 5 MHz), so a 200 ns window holds a whole number of periods
* of each. The linearized window has exactly window/step intervals, and the
* sums run over all but the closing point, so the tones are orthogonal on the
* samples and no leakage reaches the products.
*
* On the extracted core the 20 ps step reads the figure about 0.15 dB worse
* than a 5 or 10 ps step, and the 20 ns settle is within 0.03 dB of 200 ns.
.control
* Vectors kept across analyses are made in the const plot, because one made
* in an analysis plot is lost from sight when the next analysis starts.
setplot const
let settle  = 20n
let window  = 200n
let stop    = settle + window
let step    = 20p
let passes  = 3
let target  = sqrt(2 * 50 * 1e-3)
let within  = 0.05
let pass    = 0

let frequencies    = vector(4)
let frequencies[0] = f1
let frequencies[1] = f2
let frequencies[2] = 2 * f1 - f2
let frequencies[3] = 2 * f2 - f1
let real_parts     = vector(4)
let imag_parts     = vector(4)

* The first pass drives each tone to 0 dBm by the small-signal gain across
* the two tones, and each later pass scales the drive by the shortfall of the
* last, until the tones are within 0.05 dB or three passes are done.
ac lin 3 $&f1 $&f2
set small_signal = $curplot
setplot const
let drive = target / mean(mag({$small_signal}.v(p2)))

* A second tran in one session starts from a wrong operating point with the
* coupled baluns (tens of volts on the drains), so every pass resets the
* circuit, which also takes up the new drive.
repeat $&passes
    alterparam tone_v = $&drive
    reset
    tran $&step $&stop $&settle $&step
    linearize v(p2)

    if abs((length(time) - 1) * step - window) > 1e-3 * step
        echo "imd3: the window does not hold a whole number of steps"
        quit 1
    end
    let last   = length(time) - 2
    let sample = v(p2)[0,last]
    let moment = time[0,last]
    let index  = 0
    while index < 4
        let omega = 2 * pi * frequencies[index]
        let real_parts[index] = 2 * mean(sample * cos(omega * moment))
        let imag_parts[index] = -2 * mean(sample * sin(omega * moment))
        let index = index + 1
    end

    * the geometric mean is the mean level in dB that the post script takes
    let tone = sqrt(mag(real_parts[0] + j(imag_parts[0])) * mag(real_parts[1] + j(imag_parts[1])))
    let pass = pass + 1
    if abs(db(tone / target)) < within
        break
    end
    if pass >= passes
        break
    end
    let drive = drive * target / tone
end

setplot new
let frequency = frequencies
let tone      = real_parts + j(imag_parts)
setscale frequency
wrdata imd3_tones.dat tone
echo "imd3_drive_v = $&drive"
echo "imd3_passes = $&pass"
.endc
.end
