# Synthesis of kutiq_ctrl to the kit's sky130_fd_sc_hd cells, run by yosys -c from the project root
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(SYNTH_DIR)

read_slang {*}[lsort [glob rtl/*.sv]] --top kutiq_ctrl
synth -top kutiq_ctrl -flatten

# Latches are listed, then refused. read_slang turns an incomplete always_comb into a
# combinational loop rather than a latch cell, so the loops that check reports are listed too.
tee -q -o $out/latches.txt select -list {t:$*latch*} {t:$*LATCH*}
tee -q -o $out/check.txt check
set channel [open $out/check.txt]
set loops [regexp -all -line {found logic loop} [read $channel]]
close $channel
set channel [open $out/latches.txt a]
for {set index 1} {$index <= $loops} {incr index} {
    puts $channel "logic loop $index"
}
close $channel
select -assert-none {t:$*latch*} {t:$*LATCH*}
if {$loops > 0} {
    error "$loops combinational loops"
}

# The low-power isolation and special cells need their own supplies
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*
opt_clean -purge
select -assert-none {t:$*} {t:$_*}
tee -q -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/kutiq_ctrl.v
