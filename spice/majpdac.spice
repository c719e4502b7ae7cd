* majpdac: the transmitter core with its wake-up sequencer

.include spice/majpdac_core.spice

.subckt majpdac lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n clk pd ready
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig vss
xseq clk pd en_bias en_drive en_out pd_keep ready vdig vss majpdac_seq
xcore lo_in out_p out_n bpsk_p bpsk_n ook_p ook_n en_bias en_drive en_out pd_keep
+ vcc_lo vcc_mod vcc_drv vcc_pa vcc_bias vdig vss majpdac_core
.ends majpdac
