# Yosys script of the hit encoder, run by encoder.sh
yosys -import

set lib    $::env(LIB)
set outdir $::env(OUTDIR)
set avoid  {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*}

read_liberty -lib $lib
read_slang $::env(RTL) --top sigtag_encoder
hierarchy -check -top sigtag_encoder

# generic synthesis
synth -top sigtag_encoder -flatten
opt_clean -purge

# registers
dfflibmap -liberty $lib {*}$avoid

# logic, mapped for depth
# The classic mapper with sizing gives about 1.15 ns from ematch to D at ss in OpenSTA,
# where the default &nf script gives 2.1 to 2.4 ns, so we name the script.
set target $::env(TARGET_PS)
abc -liberty $lib -D $target {*}$avoid \
    -script "+strash;ifraig;dc2;dch,-f;map,-D,$target;buffer,-p;upsize,-D,$target;dnsize,-D,$target"
opt_clean

# constants and port feedthroughs
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean

check -assert -noinit
tee -o $outdir/stat.txt stat -liberty $lib
write_json $outdir/sigtag_encoder.json
write_verilog -noattr $outdir/sigtag_encoder.v
