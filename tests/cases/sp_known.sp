** sp_known.sp  resistive two-port with a transconductance
V1     p1   0    dc 0 ac 1 portnum 1 z0 50
V2     p2   0    dc 0 ac 0 portnum 2 z0 50
R1     p1   0    100
R2     p2   0    200
Rf     p1   p2   1k
Gm     p2   0    p1   0    {gm}

.control
sp lin 3 1G 3G
wrdata sp_sweep.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
