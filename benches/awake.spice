* majpdac_core enables held awake, each through 50 ohm at vdig levels
ven_bias en_bias_s 0 {vdig}
ren_bias en_bias_s en_bias 50
ven_drive en_drive_s 0 {vdig}
ren_drive en_drive_s en_drive 50
ven_out en_out_s 0 {vdig}
ren_out en_out_s en_out 50
vpd_keep pd_keep_s 0 0
rpd_keep pd_keep_s pd_keep 50
