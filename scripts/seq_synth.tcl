yosys -import

set liberty $::env(SEQ_LIBERTY)
set out_dir $::env(SEQ_BUILD)

read_slang rtl/selftest_seq.sv --top selftest_seq
hierarchy -check -top selftest_seq

synth -flatten -top selftest_seq

# multi-power and probe cells have no place in a single-supply block
set dont_use {-dont_use *probe* -dont_use *lpflow*}

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# real tie cells and a buffer on any port that is fed straight from another
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

read_liberty -lib $liberty
hierarchy -check -top selftest_seq
check -assert
stat -liberty $liberty

write_verilog -noattr $out_dir/selftest_seq.v
write_json $out_dir/selftest_seq.json
