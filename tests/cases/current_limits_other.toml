# ---------------------------------------------------------------------------
# current_limits_other.toml  limits without the OP1dB supply row
# ---------------------------------------------------------------------------
[[spec]]
name = "idd_q_ma"
max  = 10
unit = "mA"
