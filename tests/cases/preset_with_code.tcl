# ---------------------------------------------------------------------------
# preset_with_code.tcl  preset that tries to run a command
# ---------------------------------------------------------------------------
preset kit                 ihp-sg13g2
exec touch preset_ran_code
