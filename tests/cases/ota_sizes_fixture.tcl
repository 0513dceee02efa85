# OTA sizes in the form of design/sizes/ota.tcl, for tests/path_budget.test (not a design)
set ota_sizes {
    gain_db 75.67
    gbw_mhz 8.293
    pm_deg 65.01
    swing_diff_v 1.091
    noise_held_uv_rms 119.8
    current_ua 52.00
    bias_in_ua 1.00
    gain_db_tt 76.48
    gbw_mhz_tt 10.31
    gain_db_ss 75.67
    gbw_mhz_ss 8.293
    gain_db_ff 76.93
    gbw_mhz_ff 12.21
}
