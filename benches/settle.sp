majpdac envelope settling after OOK edges

.include spice/majpdac_core.spice
.include benches/supplies.spice
.include benches/awake.spice

* LO through 50 ohm, 0 dBm available
vlo lo_s 0 dc 0 sin(0 0.6325 84g)
rlo lo_s lo_in 50

* OOK falls at 0.3 and 0.7 ns and rises at 0.5 and 0.9 ns
* BPSK flips at every OOK edge, leading it by 25 ps, the path skew
vbp bpsk_ps 0 pwl(0 {vdd-0.8} 0.275n {vdd-0.8} 0.283n {vdd} 0.475n {vdd} 0.483n {vdd-0.8}
+ 0.675n {vdd-0.8} 0.683n {vdd} 0.875n {vdd} 0.883n {vdd-0.8})
rbp bpsk_ps bpsk_p 50
vbn bpsk_ns 0 pwl(0 {vdd} 0.275n {vdd} 0.283n {vdd-0.8} 0.475n {vdd-0.8} 0.483n {vdd}
+ 0.675n {vdd} 0.683n {vdd-0.8} 0.875n {vdd-0.8} 0.883n {vdd})
rbn bpsk_ns bpsk_n 50
vop ook_ps 0 pwl(0 {vdd} 0.3n {vdd} 0.308n {vdd-0.8} 0.5n {vdd-0.8} 0.508n {vdd}
+ 0.7n {vdd} 0.708n {vdd-0.8} 0.9n {vdd-0.8} 0.908n {vdd})
rop ook_ps ook_p 50
von ook_ns 0 pwl(0 {vdd-0.8} 0.3n {vdd-0.8} 0.308n {vdd} 0.5n {vdd} 0.508n {vdd-0.8}
+ 0.7n {vdd-0.8} 0.708n {vdd} 0.9n {vdd} 0.908n {vdd-0.8})
ron ook_ns ook_n 50

xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac_core
rload out_p out_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(ook_p) v(ook_n)
tran 0.5p 1.1n
wrdata settle.txt v(out_p) v(out_n) v(ook_p) v(ook_n)
.endc
.end
