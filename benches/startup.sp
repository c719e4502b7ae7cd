majpdac reference start-up on a slow supply ramp

* every supply ramps over 10 us with power-down released
vvcc vcc_bias 0 pwl(0 0 10u {vdd})
vvdig vdig 0 pwl(0 0 10u {vdig})

* power-down released: en_bias high from the logic supply
xls vdig en en_b vdig vcc_bias 0 level_shift
xref en en_b i_lo i_mod i_bufb i_bufo i_drv i_pa vcc_bias 0 ptat_ref

* every output into its block's replica diode, one through an ammeter
vprobe i_pa i_pa_load 0
xd_pa i_pa_load i_pa_load 0 0 npn13G2 Nx=1
xd_lo i_lo i_lo 0 0 npn13G2 Nx=1
xd_mod i_mod i_mod 0 0 npn13G2 Nx=1
xd_bufb i_bufb i_bufb 0 0 npn13G2 Nx=1
xd_bufo i_bufo i_bufo 0 0 npn13G2 Nx=1
xd_drv i_drv i_drv 0 0 npn13G2 Nx=1

.control
* At most 5 ns a step: with the replica diodes' self-heating near zero current
* at -40 C, the default step control stalled at 5.7 us at fast_cold.
tran 20n 12u 0 5n uic
meas tran iref avg i(vprobe) from=11u to=12u
let iref_ua = iref * 1e6
print iref_ua
.endc
.end
