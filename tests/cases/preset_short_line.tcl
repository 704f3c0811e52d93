# ---------------------------------------------------------------------------
# preset_short_line.tcl  preset line without a value
# ---------------------------------------------------------------------------
preset kit                 ihp-sg13g2
preset cs_finger_um
