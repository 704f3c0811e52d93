# layout_bias_block.tcl  device list of the base preset for the layout tests
set bias {
    XPen       {nodes {enb en vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNen       {nodes {enb en vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XMdiode    {nodes {vbcs vbcs vss vss} model sg13_lv_nmos ng 1 w 2.5 l 0.13}
    XNbcs      {nodes {vbcs enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XPref      {nodes {vddr enb vdd vdd} model sg13_hv_pmos ng 6 w 60 l 0.45}
    XRref      {nodes {vddr vbcs vss} model rppd ng 1 w 1 l 17.25}
    XPcas0     {nodes {casb0 cas0 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas0     {nodes {casb0 cas0 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPcas1     {nodes {casb1 cas1 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas1     {nodes {casb1 cas1 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPcas2     {nodes {casb2 cas2 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNcas2     {nodes {casb2 cas2 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XMsink     {nodes {sd vbcs vss vss} model sg13_lv_nmos ng 1 w 1 l 0.13}
    XNsd       {nodes {pf en sc vss} model sg13_hv_nmos ng 4 w 10 l 0.45}
    XRsink     {nodes {sc sd vss} model rppd ng 1 w 1 l 10}
    XPfeed     {nodes {pf pf vdd vdd} model sg13_hv_pmos ng 10 w 200 l 2}
    XPpf       {nodes {pf en vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPrep      {nodes {vcas pf vdd vdd} model sg13_hv_pmos ng 10 w 200 l 2}
    XNrep      {nodes {vcas vcas xr vss} model sg13_hv_nmos ng 1 w 5.4 l 0.45}
    XRfoot     {nodes {xl vss vss} model rppd ng 1 w 1 l 26}
    XMrep      {nodes {xl xl vss vss} model sg13_lv_nmos ng 8 w 20 l 0.13}
    XNvcas     {nodes {vcas enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XRbase     {nodes {xr t0 vss} model rppd ng 1 w 1 l 0.5}
    XRlad0u1   {nodes {t0 t1 vss} model rppd ng 1 w 1 l 1}
    XNbyp0     {nodes {t0 casb0 t1 vss} model sg13_hv_nmos ng 4 w 40 l 0.45}
    XRlad1u1   {nodes {t1 t1u1 vss} model rppd ng 1 w 1 l 1}
    XRlad1u2   {nodes {t1u1 t2 vss} model rppd ng 1 w 1 l 1}
    XNbyp1     {nodes {t1 casb1 t2 vss} model sg13_hv_nmos ng 2 w 20 l 0.45}
    XRlad2u1   {nodes {t2 t2u1 vss} model rppd ng 1 w 1 l 1}
    XRlad2u2   {nodes {t2u1 t2u2 vss} model rppd ng 1 w 1 l 1}
    XRlad2u3   {nodes {t2u2 t2u3 vss} model rppd ng 1 w 1 l 1}
    XRlad2u4   {nodes {t2u3 xl vss} model rppd ng 1 w 1 l 1}
    XNbyp2     {nodes {t2 casb2 xl vss} model sg13_hv_nmos ng 1 w 10 l 0.45}
    XPlinv0    {nodes {linb0 lin0 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv0    {nodes {linb0 lin0 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv1    {nodes {linb1 lin1 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv1    {nodes {linb1 lin1 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv2    {nodes {linb2 lin2 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv2    {nodes {linb2 lin2 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlinv3    {nodes {linb3 lin3 vdd vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNlinv3    {nodes {linb3 lin3 vss vss} model sg13_hv_nmos ng 1 w 0.5 l 0.45}
    XPlin      {nodes {ltop pf vdd vdd} model sg13_hv_pmos ng 1 w 20 l 2}
    XRlin1     {nodes {lt1 xr vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin2     {nodes {lt2 lt1 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin3     {nodes {lt3 lt2 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin4     {nodes {lt4 lt3 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin5     {nodes {lt5 lt4 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin6     {nodes {lt6 lt5 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin7     {nodes {lt7 lt6 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin8     {nodes {lt8 lt7 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin9     {nodes {lt9 lt8 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin10    {nodes {lt10 lt9 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin11    {nodes {lt11 lt10 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin12    {nodes {lt12 lt11 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin13    {nodes {lt13 lt12 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin14    {nodes {lt14 lt13 vss} model rppd ng 1 w 0.5 l 10.9}
    XRlin15    {nodes {ltop lt14 vss} model rppd ng 1 w 0.5 l 10.9}
    XNsel0_0a  {nodes {ls0_0 linb0 xr vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_0b  {nodes {ls0_0 lin0 lt1 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_1a  {nodes {ls0_1 linb0 lt2 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_1b  {nodes {ls0_1 lin0 lt3 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_2a  {nodes {ls0_2 linb0 lt4 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_2b  {nodes {ls0_2 lin0 lt5 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_3a  {nodes {ls0_3 linb0 lt6 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel0_3b  {nodes {ls0_3 lin0 lt7 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XPsel0_4a  {nodes {ls0_4 lin0 lt8 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_4b  {nodes {ls0_4 linb0 lt9 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_5a  {nodes {ls0_5 lin0 lt10 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_5b  {nodes {ls0_5 linb0 lt11 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_6a  {nodes {ls0_6 lin0 lt12 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_6b  {nodes {ls0_6 linb0 lt13 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_7a  {nodes {ls0_7 lin0 lt14 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel0_7b  {nodes {ls0_7 linb0 ltop vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNsel1_0a  {nodes {ls1_0 linb1 ls0_0 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel1_0b  {nodes {ls1_0 lin1 ls0_1 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel1_1a  {nodes {ls1_1 linb1 ls0_2 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel1_1b  {nodes {ls1_1 lin1 ls0_3 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XPsel1_2a  {nodes {ls1_2 lin1 ls0_4 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel1_2b  {nodes {ls1_2 linb1 ls0_5 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel1_3a  {nodes {ls1_3 lin1 ls0_6 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel1_3b  {nodes {ls1_3 linb1 ls0_7 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNsel2_0a  {nodes {ls2_0 linb2 ls1_0 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XNsel2_0b  {nodes {ls2_0 lin2 ls1_1 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XPsel2_1a  {nodes {ls2_1 lin2 ls1_2 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XPsel2_1b  {nodes {ls2_1 linb2 ls1_3 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNsel3_0   {nodes {vlin linb3 ls2_0 vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
    XPsel3_0   {nodes {vlin linb3 ls2_1 vdd} model sg13_hv_pmos ng 1 w 1 l 0.45}
    XNvlin     {nodes {vlin enb vss vss} model sg13_hv_nmos ng 1 w 1 l 0.45}
}
