# ---------------------------------------------------------------------------
# rf_core_odd_sizes.tcl  small layout sizes with odd finger counts
# ---------------------------------------------------------------------------
set sizes {
    cell       rf_core
    cs_w       30.000
    cs_l       0.130
    cs_ng      5
    cas_w      45.000
    cas_l      0.450
    cas_ng     9
    cn_w       2.915
    cn_l       2.915
    lin_w      6.000
    lin_l      0.130
    lin_ng     3
    feed_w     0.500
    feed_l     6.000
    byp_w      12.000
    byp_l      12.000
}
