* predict_core.spice  driver_core stand-in of predict.test
* The RF core of an earlier build of the base preset, biased by a stand-in:
* 200 uA into one 2.5 um finger is the current density of the generated
* mirror (800 uA into four fingers), about 7 mA in each 40-finger CS device.
.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
XMcsp  xp   inp  vss  vss sg13_lv_nmos w=100.000u l=0.130u ng=40
XMcsn  xn   inn  vss  vss sg13_lv_nmos w=100.000u l=0.130u ng=40
XMcasp outp vcas xp   vss sg13_hv_nmos w=150.000u l=0.450u ng=30
XMcasn outn vcas xn   vss sg13_hv_nmos w=150.000u l=0.450u ng=30
XMlin  xp   vlin xn   vss sg13_lv_nmos w=20.000u l=0.130u ng=4
XCnp   inp  xn   cap_cmim w=5.365u l=5.365u
XCnn   inn  xp   cap_cmim w=5.365u l=5.365u
XCbyp  vcas vss  cap_cmim w=25.000u l=25.000u
XRfp   vbcs inp  vss rppd w=0.500u l=2.000u
XRfn   vbcs inn  vss rppd w=0.500u l=2.000u
Iref   vdd  vbcs 200u
XMref  vbcs vbcs vss  vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Vcas   vcas vss  1.75
Vlin   vlin vss  0
.ends driver_core
