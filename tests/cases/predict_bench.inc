*******************************************************************************
* predict_bench.inc  stand-in bench bias of predict.test
*******************************************************************************
* 200 uA into one 2.5 um finger is the current density of the generated
* mirror (800 uA into four fingers), about 7 mA in each 40-finger CS device.
.subckt bench_bias vdd vss vbcs vcas
Iref   vdd  vbcs 200u
XMref  vbcs vbcs vss  vss sg13_lv_nmos w=2.5u l=0.13u ng=1
Vcas   vcas vss  1.75
.ends bench_bias
