# ---------------------------------------------------------------------------
# current_limits.toml  supply current rows for check_current tests
# ---------------------------------------------------------------------------
[[spec]]
name = "idd_p1db_ma"
max  = 25
unit = "mA"

[[spec]]
name = "idd_q_ma"
max  = 10
unit = "mA"

[[spec]]
name = "idd_text_ma"
max  = "25"
unit = "mA"
