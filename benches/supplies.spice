* majpdac bench supplies, one source a pin so each current is measured
vvcc_lo vcc_lo 0 {vdd}
vvcc_mod vcc_mod 0 {vdd}
vvcc_drv vcc_drv 0 {vdd}
vvcc_pa vcc_pa 0 {vdd}
vvcc_bias vcc_bias 0 {vdd}
vvdig vdig 0 {vdig}
