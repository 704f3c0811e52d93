** idd.sp  quiescent supply current after a supply ramp
*******************************************************************************
* Bench values
*******************************************************************************
.include $ROOT/build/base/bench.inc

* defaults for a run by hand; the corner's values are set after these and win
.param vdd = 1.8

* supply ramp time
.param ramp = 2u

* KLU runs the extracted core about six times faster than SPARSE, with the
* same current to five digits.
.option klu

*******************************************************************************
* Core
*******************************************************************************
* No RF drive: the inputs rest at the core's own bias with a bench capacitor
* to ground each, and the drains are fed from vdd through ideal chokes.
Cinp   inp  0    20p
Cinn   inn  0    20p
Lp     vdd  outp 1u
Ln     vdd  outn 1u

Xdut   inp  inn  outp outn vdd  0    en   lin3 lin2 lin1 lin0 cas2 cas1 cas0 driver_core

*******************************************************************************
* Supply and pins
*******************************************************************************
* The supply rises from 0 V, and the enable and code pins follow it at the
* tool's codes, so the run starts from the zero-current state that every
* reference has at 0 V and shows where a reference stays in it.
Vdd    vdd  0    pwl(0 0 {ramp} {vdd})
Een    en   0    vdd  0    1
Elin3  lin3 0    vdd  0    {lin_b3}
Elin2  lin2 0    vdd  0    {lin_b2}
Elin1  lin1 0    vdd  0    {lin_b1}
Elin0  lin0 0    vdd  0    {lin_b0}
Ecas2  cas2 0    vdd  0    {cas_b2}
Ecas1  cas1 0    vdd  0    {cas_b1}
Ecas0  cas0 0    vdd  0    {cas_b0}

*******************************************************************************
* Transient
*******************************************************************************
.save i(vdd) v(xdut.xp) v(xdut.xn)

.control
* run length and windows in steps
let step    = 20n
let steps   = 500
let window  = 50
let stop    = steps*step
let late    = (steps - window)*step
let early   = (steps - 2*window)*step
* settling bound between the last two windows
let within  = 0.01
let floor   = 1e-6

tran $&step $&stop
meas tran last_a  avg i(vdd)     from=$&late  to=$&stop
meas tran prior_a avg i(vdd)     from=$&early to=$&late
meas tran xp_v    avg v(xdut.xp) from=$&late  to=$&stop
meas tran xn_v    avg v(xdut.xn) from=$&late  to=$&stop

if abs(last_a - prior_a) > within*abs(last_a) + floor
  echo "idd: the supply current has not settled, $&prior_a A then $&last_a A"
  quit 1
end

let idd_ma = -1e3*last_a
echo "idd_ma = $&idd_ma"
echo "interstage_v = $&xp_v"
echo "interstage_v = $&xn_v"
.endc
.end
