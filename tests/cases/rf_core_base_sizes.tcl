# ---------------------------------------------------------------------------
# rf_core_base_sizes.tcl  layout sizes of the base preset
# ---------------------------------------------------------------------------
set sizes {
    cell       rf_core
    cs_w       100.000
    cs_l       0.130
    cs_ng      40
    cas_w      150.000
    cas_l      0.450
    cas_ng     30
    cn_w       5.365
    cn_l       5.365
    lin_w      20.000
    lin_l      0.130
    lin_ng     4
    feed_w     0.500
    feed_l     2.000
    byp_w      25.000
    byp_l      25.000
}
