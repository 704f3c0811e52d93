# ---------------------------------------------------------------------------
# base.tcl  first sizes of the 1.85 GHz cascode driver
# ---------------------------------------------------------------------------
# These sizes come from the headroom estimate of the architecture (8 mA per
# side at tt, 250 ohm differential load). The sizing steps of the tool will
# replace them with values computed from the device tables.

# ---------------------------------------------------------------------------
# Target
# ---------------------------------------------------------------------------
preset kit                 ihp-sg13g2
preset cell                rf_core
preset frequency_hz        1.85e9
preset vdd_v               1.8
preset load_diff_ohm       250

# ---------------------------------------------------------------------------
# Common-source pair (sg13_lv_nmos)
# ---------------------------------------------------------------------------
# Both finger counts keep every source and drain stripe inside the metal
# current density at 12.5 mA a side (make check-current). Fewer, longer
# fingers put more current into each stripe's metal1.
preset cs_width_um         100
preset cs_fingers          40
preset cs_length_um        0.13

# ---------------------------------------------------------------------------
# Cascode pair (sg13_hv_nmos), width as a ratio of the CS width
# ---------------------------------------------------------------------------
preset cascode_ratio       1.5
preset cascode_fingers     30
preset cascode_length_um   0.45

# ---------------------------------------------------------------------------
# Neutralisation (cap_cmim), a first ratio of the CS gate-drain capacitance
# ---------------------------------------------------------------------------
# Cgd per um is cgd plus cgdol of one 100 um device at 0.77 V and Vds 0.45 V
# (tt, 27 C), the only operating point known before characterisation.
preset cgd_per_um_ff       0.44
preset neut_ratio          1.0

# ---------------------------------------------------------------------------
# Cold-FET linearizer (sg13_lv_nmos at Vds = 0)
# ---------------------------------------------------------------------------
preset lin_width_um        20
preset lin_fingers         4
preset lin_length_um       0.13

# ---------------------------------------------------------------------------
# Bias feed (rppd) and vcas bypass (cap_cmim)
# ---------------------------------------------------------------------------
preset feed_width_um       0.5
preset feed_length_um      2.0
preset bypass_side_um      25

# ---------------------------------------------------------------------------
# Bench bias and first match
# ---------------------------------------------------------------------------
# Until the bias block is drawn, the bench mirrors a reference current into
# the CS gates and holds vcas and vlin with ideal sources.
preset cs_current_ma       8.0
preset mirror_ratio        10
preset cascode_bias_v      1.75
preset lin_bias_v          0.9

# Device capacitances per um of width, for the first bench match
preset cin_per_um_ff       1.6
preset cout_per_um_ff      0.9
