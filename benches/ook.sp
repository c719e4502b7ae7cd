majpdac OOK on/off ratio

.include spice/majpdac_core.spice
.include benches/supplies.spice
.include benches/awake.spice

* LO at flo through 50 ohm, 0 dBm available
vlo lo_s 0 dc 0 sin(0 0.6325 {flo})
rlo lo_s lo_in 50

* BPSK 0, OOK on until 0.4 ns
vbp bpsk_ps 0 {vdd-0.8}
rbp bpsk_ps bpsk_p 50
vbn bpsk_ns 0 {vdd}
rbn bpsk_ns bpsk_n 50
vop ook_ps 0 pwl(0 {vdd} 0.4n {vdd} 0.408n {vdd-0.8})
rop ook_ps ook_p 50
von ook_ns 0 pwl(0 {vdd-0.8} 0.4n {vdd-0.8} 0.408n {vdd})
ron ook_ns ook_n 50

xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac_core
rload out_p out_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 0.5p 0.9n
wrdata ook.txt v(out_p) v(out_n)
.endc
.end
