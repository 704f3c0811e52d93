# ---------------------------------------------------------------------------
# preset_garbled.tcl  preset with an unbalanced brace
# ---------------------------------------------------------------------------
preset kit                 ihp-sg13g2
preset cs_finger_um        {100
preset cs_fingers          20
