majpdac envelope settling after OOK edges and phase settling after BPSK flips

.include spice/majpdac_core.spice
.include benches/supplies.spice
.include benches/awake.spice

* LO through 50 ohm, 0 dBm available
vlo lo_s 0 dc 0 sin(0 0.6325 84g)
rlo lo_s lo_in 50

* OOK starts off from its operating point, the limit of a long off period.
* It rises at 0.2 ns and stays on 1.5 ns, falls at 1.7 ns, rises again after
* a short off at 1.9 ns and falls at 2.5 ns. BPSK flips 25 ps ahead of every
* OOK edge, and on its own at 1.4 and 2.2 ns with OOK on.
vbp bpsk_ps 0 pwl(0 {vdd} 0.175n {vdd} 0.183n {vdd-0.8} 1.4n {vdd-0.8} 1.408n {vdd}
+ 1.675n {vdd} 1.683n {vdd-0.8} 1.875n {vdd-0.8} 1.883n {vdd} 2.2n {vdd} 2.208n {vdd-0.8}
+ 2.475n {vdd-0.8} 2.483n {vdd})
rbp bpsk_ps bpsk_p 50
vbn bpsk_ns 0 pwl(0 {vdd-0.8} 0.175n {vdd-0.8} 0.183n {vdd} 1.4n {vdd} 1.408n {vdd-0.8}
+ 1.675n {vdd-0.8} 1.683n {vdd} 1.875n {vdd} 1.883n {vdd-0.8} 2.2n {vdd-0.8} 2.208n {vdd}
+ 2.475n {vdd} 2.483n {vdd-0.8})
rbn bpsk_ns bpsk_n 50
vop ook_ps 0 pwl(0 {vdd-0.8} 0.2n {vdd-0.8} 0.208n {vdd} 1.7n {vdd} 1.708n {vdd-0.8}
+ 1.9n {vdd-0.8} 1.908n {vdd} 2.5n {vdd} 2.508n {vdd-0.8})
rop ook_ps ook_p 50
von ook_ns 0 pwl(0 {vdd} 0.2n {vdd} 0.208n {vdd-0.8} 1.7n {vdd-0.8} 1.708n {vdd}
+ 1.9n {vdd} 1.908n {vdd-0.8} 2.5n {vdd-0.8} 2.508n {vdd})
ron ook_ns ook_n 50

xdut lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig 0 majpdac_core
rload out_p out_n 50

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(ook_p) v(ook_n) v(bpsk_p) v(bpsk_n)
tran 0.5p 2.8n
wrdata settle.txt v(out_p) v(out_n) v(ook_p) v(ook_n) v(bpsk_p) v(bpsk_n)
.endc
.end
