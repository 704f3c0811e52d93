# ---------------------------------------------------------------------------
# base.tcl  1.85 GHz, 1.8 V cascode driver
# ---------------------------------------------------------------------------
# The sizing steps compute the load, the CS and cascode widths, the cascode
# code and the neutralisation from these keys, the device tables, the bias
# study and the specification.

# ---------------------------------------------------------------------------
# Target
# ---------------------------------------------------------------------------
preset kit                 ihp-sg13g2
preset cell                rf_core
preset frequency_hz        1.85e9
preset vdd_v               1.8
preset op1db_margin_db     1.0
preset class_factor        1.1
preset interstage_v        0.45

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The CS finger matches the bias mirror's diode. Long cascode fingers keep
# the wide cascode short along the pair.
preset cs_length_um        0.13
preset cs_finger_um        2.5
preset cascode_length_um   0.45
preset cascode_finger_um   10
preset cascode_ratio_least 4

# ---------------------------------------------------------------------------
# Cold-FET linearizer (sg13_lv_nmos at Vds = 0)
# ---------------------------------------------------------------------------
# Each code above 0 lifts the gate one step above the replica's interstage
# level. The linearize step picks the width from the list and the code,
# and its point must keep OP1dB this far above its row on the schematic,
# because extraction takes some of it.
preset lin_width_um        20
preset lin_fingers         4
preset lin_length_um       0.13
preset lin_widths_um       {10 20 40}
preset lin_lsb_v           0.04
preset lin_margin_db       0.5

# ---------------------------------------------------------------------------
# Bias feed (rppd) and vcas bypass (cap_cmim)
# ---------------------------------------------------------------------------
preset feed_width_um       0.5
preset feed_length_um      2.0
preset bypass_side_um      25
