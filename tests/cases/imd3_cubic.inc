*******************************************************************************
* imd3_cubic.inc  cubic driver_core stand-in with a delayed output
*******************************************************************************
* The input is terminated in 50 ohm, so v(p1) is half the source EMF. The
* stand-in's output is a1 u + a3 u^3 of its input u, and the matched line
* halves it again and delays it by 2 ns, which turns the two products 22
* degrees apart, so that one read at the other's frequency is caught. a1
* is decoded from the cas pins, 2 a step at the tool's code 5, so it
* reaches the stand-in only through the bench's pin sources.
.param f0 = 1.85e9
.param cas_b0 = 1  cas_b1 = 0  cas_b2 = 1
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 0  lin_b1 = 0  lin_b2 = 0  lin_b3 = 0
.param a3 = -50

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
Rin    inp   inn   50
Ba1    a1    vss   v = 2*(v(cas0) + 2*v(cas1) + 4*v(cas2))/v(vdd)
Bcubic cubic vss   v = v(a1)*v(inp,inn) + {a3}*v(inp,inn)*v(inp,inn)*v(inp,inn)
Rout   cubic line  50
Tdelay line  vss   outp vss  z0=50 td=2n
Routn  outn  vss   1k
* Newton's start levels need an element on each node in KLU
Rstart_vbcs vbcs 0 1meg
Rstart_vcas vcas 0 1meg
Rstart_xp   xp   0 1meg
Rstart_xn   xn   0 1meg
.ends driver_core

*******************************************************************************
* Ideal baluns
*******************************************************************************
Vinp   p1   inp  0
Vinn   inn  0    0
Voutp  p2   outp 0
