# Seacap sequencer synthesis

yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/seq/seacap_seq.json

# Read the design and the cell library
read_slang rtl/seacap_seq.sv --top seacap_seq
read_liberty -lib $liberty

# Synthesise to generic logic
synth -top seacap_seq -flatten
opt -full

# Map flip-flops and logic to the kit
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean

# Tie constants and drop the assigns that aliased ports leave behind
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Check that only the kit's cells remain
check -assert
select -assert-none t:\$*

# Report and write
stat -liberty $liberty
write_json $output
