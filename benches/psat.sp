majpdac saturated output power at 84 GHz

.include spice/majpdac.spice
.include benches/supplies_ramp.spice

* clock and power-down through 50 ohm, 8 ps edges
vclk clk_s 0 pulse(0 {vdig} 0 8p 8p 992p 2n)
rclk clk_s clk 50
vpd pd_s 0 pwl(0 0 1n {vdig} 2n {vdig} 2.008n 0)
rpd pd_s pd 50

* LO from 40 ns through 50 ohm, 0 dBm available
vlo lo_s 0 dc 0 sin(0 0.6325 84g 40n)
rlo lo_s lo_in 50

* data held at +Psat, ramped up with the supplies
vbp bpsk_ps 0 pwl(0 0 1n {vdd-0.8})
rbp bpsk_ps bpsk_p 50
vbn bpsk_ns 0 pwl(0 0 1n {vdd})
rbn bpsk_ns bpsk_n 50
vop ook_ps 0 pwl(0 0 1n {vdd})
rop ook_ps ook_p 50
von ook_ns 0 pwl(0 0 1n {vdd-0.8})
ron ook_ns ook_n 50

* macro into a 50 ohm differential load
xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n clk pd ready
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac
rload out_p out_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) i(vvcc_lo) i(vvcc_mod) i(vvcc_drv) i(vvcc_pa) i(vvcc_bias) i(vvdig)
tran 20p 41.5n 40.9n uic
wrdata psat.txt v(out_p) v(out_n) i(vvcc_lo) i(vvcc_mod) i(vvcc_drv) i(vvcc_pa) i(vvcc_bias) i(vvdig)
.endc
.end
