* majpdac bench supplies ramped up over 1 ns, for runs that start from zero
vvcc_lo vcc_lo 0 pwl(0 0 1n {vdd})
vvcc_mod vcc_mod 0 pwl(0 0 1n {vdd})
vvcc_drv vcc_drv 0 pwl(0 0 1n {vdd})
vvcc_pa vcc_pa 0 pwl(0 0 1n {vdd})
vvcc_bias vcc_bias 0 pwl(0 0 1n {vdd})
vvdig vdig 0 pwl(0 0 1n {vdig})
