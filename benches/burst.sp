majpdac ten-symbol burst at 10 Gbaud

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

* symbols ++00--+-0+ from 41 ns, 100 ps each, then + held as the reference
* BPSK 1 selects -Psat and leads OOK by 25 ps
vbp bpsk_ps 0 pwl(0 0 1n {vdd-0.8} 41.375n {vdd-0.8} 41.383n {vdd} 41.575n {vdd} 41.583n {vdd-0.8}
+ 41.675n {vdd-0.8} 41.683n {vdd} 41.875n {vdd} 41.883n {vdd-0.8})
rbp bpsk_ps bpsk_p 50
vbn bpsk_ns 0 pwl(0 0 1n {vdd} 41.375n {vdd} 41.383n {vdd-0.8} 41.575n {vdd-0.8} 41.583n {vdd}
+ 41.675n {vdd} 41.683n {vdd-0.8} 41.875n {vdd-0.8} 41.883n {vdd})
rbn bpsk_ns bpsk_n 50
vop ook_ps 0 pwl(0 0 1n {vdd-0.8} 41n {vdd-0.8} 41.008n {vdd} 41.2n {vdd} 41.208n {vdd-0.8}
+ 41.4n {vdd-0.8} 41.408n {vdd} 41.8n {vdd} 41.808n {vdd-0.8} 41.9n {vdd-0.8} 41.908n {vdd})
rop ook_ps ook_p 50
von ook_ns 0 pwl(0 0 1n {vdd} 41n {vdd} 41.008n {vdd-0.8} 41.2n {vdd-0.8} 41.208n {vdd}
+ 41.4n {vdd} 41.408n {vdd-0.8} 41.8n {vdd-0.8} 41.808n {vdd} 41.9n {vdd} 41.908n {vdd-0.8})
ron ook_ns ook_n 50

* macro into a 50 ohm differential load
xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n clk pd ready
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac
rload out_p out_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(ready)
tran 50p 43.05n 40.8n uic
wrdata burst.txt v(out_p) v(out_n)
.endc
.end
