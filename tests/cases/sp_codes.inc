*******************************************************************************
* sp_codes.inc  resistive driver_core stand-in whose gm follows the codes
*******************************************************************************
* Between inp and outp the stand-in is the two-port of sp_known.sp, with
* gm = 20 mS + 10 mS a cas step + 3 mS a lin step, decoded from the pins.
* The tool's codes (cas 2, lin 5) give 55 mS, and the end codes 20, 65, 90
* and 135 mS for cas and lin at 00, 01, 10 and 11, so every sweep has a K of
* its own. outn carries the opposite of outp.
.param f0 = 1.85e9
.param cas_b0 = 0  cas_b1 = 1  cas_b2 = 0
.param op_vbcs = 0.78  op_vcas = 1.47  op_xp = 0.5
.param lin_b0 = 1  lin_b1 = 0  lin_b2 = 1  lin_b3 = 0

.subckt driver_core inp inn outp outn vdd vss en lin3 lin2 lin1 lin0 cas2 cas1 cas0
R1     inp  vss  100
R2     outp vss  200
Rf     inp  outp 1k
Bgm    outp vss  i = v(inp)*(20m + 10m*(v(cas0) + 2*v(cas1) + 4*v(cas2))/v(vdd) + 3m*(v(lin0) + 2*v(lin1) + 4*v(lin2) + 8*v(lin3))/v(vdd))
Eoutn  outn vss  outp vss -1
Rxp    xp   vss  1k
Rxn    xn   vss  1k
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
