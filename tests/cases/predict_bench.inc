*******************************************************************************
* predict_bench.inc  stand-in bench values of predict.test
*******************************************************************************
.param f0 = 1.85e9
.param cas_b0 = 0  cas_b1 = 0  cas_b2 = 1
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 1  lin_b1 = 1  lin_b2 = 1  lin_b3 = 1
