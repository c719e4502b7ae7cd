# majpdac_seq to sg13g2 standard cells, typical Liberty
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/synth

read_liberty -lib $liberty
read_slang rtl/majpdac_seq.sv --top majpdac_seq
hierarchy -check -top majpdac_seq
synth -flatten -top majpdac_seq

# cell mapping
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $liberty

write_json build/synth/majpdac_seq.json
