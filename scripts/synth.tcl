yosys -import
set lib $::env(LIBERTY)
read_liberty -lib $lib
read_slang rtl/makring_seq.sv --top makring_seq
hierarchy -check -top makring_seq
synth -top makring_seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $lib
write_json $::env(OUT_JSON)
write_verilog -noattr $::env(OUT_VERILOG)
