# layout_bias_block.tcl  device list of the base preset for the layout tests
set bias {
    XPen       {nodes {enb en vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNen       {nodes {enb en vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPsw       {nodes {vddb enb vdd vdd} model sg13_hv_pmos ng 120 w 600 l 0.45}
    XNsw       {nodes {vddb enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XMdiode    {nodes {vbcs vbcs vss vss} model sg13_lv_nmos ng 1 w 2.5 l 0.13}
    XNbcs      {nodes {vbcs enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XRref      {nodes {vddb vbcs vss} model rppd ng 1 w 1 l 17.25}
    XPcas0     {nodes {casb0 cas0 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas0     {nodes {casb0 cas0 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPcas1     {nodes {casb1 cas1 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas1     {nodes {casb1 cas1 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPcas2     {nodes {casb2 cas2 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas2     {nodes {casb2 cas2 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XMsink     {nodes {sd vbcs vss vss} model sg13_lv_nmos ng 2 w 2 l 0.13}
    XRsink     {nodes {pf sd vss} model rppd ng 1 w 1 l 10}
    XPfeed     {nodes {pf pf vddb vddb} model sg13_hv_pmos ng 400 w 2000 l 2}
    XPrep      {nodes {vcas pf vddb vddb} model sg13_hv_pmos ng 80 w 400 l 2}
    XNrep      {nodes {vcas vcas xr vss} model sg13_hv_nmos ng 6 w 15 l 0.45}
    XMrep      {nodes {xl xl vss vss} model sg13_lv_nmos ng 2 w 2 l 0.13}
    XNvcas     {nodes {vcas enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XRbase     {nodes {xr t0 vss} model rppd ng 1 w 1 l 0.5}
    XRlad0u1   {nodes {t0 t1 vss} model rppd ng 1 w 1 l 1}
    XNbyp0     {nodes {t0 casb0 t1 vss} model sg13_hv_nmos ng 32 w 80 l 0.45}
    XRlad1u1   {nodes {t1 t1u1 vss} model rppd ng 1 w 1 l 1}
    XRlad1u2   {nodes {t1u1 t2 vss} model rppd ng 1 w 1 l 1}
    XNbyp1     {nodes {t1 casb1 t2 vss} model sg13_hv_nmos ng 16 w 40 l 0.45}
    XRlad2u1   {nodes {t2 t2u1 vss} model rppd ng 1 w 1 l 1}
    XRlad2u2   {nodes {t2u1 t2u2 vss} model rppd ng 1 w 1 l 1}
    XRlad2u3   {nodes {t2u2 t2u3 vss} model rppd ng 1 w 1 l 1}
    XRlad2u4   {nodes {t2u3 xl vss} model rppd ng 1 w 1 l 1}
    XNbyp2     {nodes {t2 casb2 xl vss} model sg13_hv_nmos ng 8 w 20 l 0.45}
    XPlinv0    {nodes {linb0 lin0 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv0    {nodes {linb0 lin0 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv1    {nodes {linb1 lin1 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv1    {nodes {linb1 lin1 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv2    {nodes {linb2 lin2 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv2    {nodes {linb2 lin2 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv3    {nodes {linb3 lin3 vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv3    {nodes {linb3 lin3 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPnor3     {nodes {lz3 lin3 vddb vddb} model sg13_hv_pmos ng 1 w 2 l 0.45}
    XPnor2     {nodes {lz2 lin2 lz3 vddb} model sg13_hv_pmos ng 1 w 2 l 0.45}
    XPnor1     {nodes {lz1 lin1 lz2 vddb} model sg13_hv_pmos ng 1 w 2 l 0.45}
    XPnor0     {nodes {linz lin0 lz1 vddb} model sg13_hv_pmos ng 1 w 2 l 0.45}
    XNnor0     {nodes {linz lin0 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XNnor1     {nodes {linz lin1 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XNnor2     {nodes {linz lin2 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XNnor3     {nodes {linz lin3 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinz     {nodes {linnz linz vddb vddb} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinz     {nodes {linnz linz vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlin      {nodes {ltop pf vddb vddb} model sg13_hv_pmos ng 16 w 80 l 2}
    XRlin0u1   {nodes {ld1 xr vss} model rppd ng 1 w 0.5 l 12.6}
    XNlbyp0    {nodes {ld1 linb0 xr vss} model sg13_hv_nmos ng 8 w 40 l 0.45}
    XPlbyp0    {nodes {ld1 lin0 xr vddb} model sg13_hv_pmos ng 16 w 80 l 0.45}
    XRlin1u1   {nodes {ld1u1 ld1 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin1u2   {nodes {ld2 ld1u1 vss} model rppd ng 1 w 0.5 l 12.6}
    XNlbyp1    {nodes {ld2 linb1 ld1 vss} model sg13_hv_nmos ng 8 w 40 l 0.45}
    XPlbyp1    {nodes {ld2 lin1 ld1 vddb} model sg13_hv_pmos ng 16 w 80 l 0.45}
    XRlin2u1   {nodes {ld2u1 ld2 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin2u2   {nodes {ld2u2 ld2u1 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin2u3   {nodes {ld2u3 ld2u2 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin2u4   {nodes {ld3 ld2u3 vss} model rppd ng 1 w 0.5 l 12.6}
    XNlbyp2    {nodes {ld3 linb2 ld2 vss} model sg13_hv_nmos ng 8 w 40 l 0.45}
    XPlbyp2    {nodes {ld3 lin2 ld2 vddb} model sg13_hv_pmos ng 16 w 80 l 0.45}
    XRlin3u1   {nodes {ld3u1 ld3 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u2   {nodes {ld3u2 ld3u1 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u3   {nodes {ld3u3 ld3u2 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u4   {nodes {ld3u4 ld3u3 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u5   {nodes {ld3u5 ld3u4 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u6   {nodes {ld3u6 ld3u5 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u7   {nodes {ld3u7 ld3u6 vss} model rppd ng 1 w 0.5 l 12.6}
    XRlin3u8   {nodes {ltop ld3u7 vss} model rppd ng 1 w 0.5 l 12.6}
    XNlbyp3    {nodes {ltop linb3 ld3 vss} model sg13_hv_nmos ng 8 w 40 l 0.45}
    XPlbyp3    {nodes {ltop lin3 ld3 vddb} model sg13_hv_pmos ng 16 w 80 l 0.45}
    XNlout     {nodes {vlin linnz ltop vss} model sg13_hv_nmos ng 1 w 2 l 0.45}
    XPlout     {nodes {vlin linz ltop vddb} model sg13_hv_pmos ng 1 w 2 l 0.45}
    XNlzero    {nodes {vlin linz vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNvlin     {nodes {vlin enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
}
