# Synthesis of the SAR controller to sky130_fd_sc_hd: yosys -c tools/synth.tcl
yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
file mkdir $out

read_liberty -lib $lib
# read_slang, because the native frontend warns of every latch, always_latch or not.
read_slang rtl/tdc_ctrl.sv
synth -top tdc_ctrl -flatten

# dfflibmap leaves a flip-flop with an asynchronous load unmapped, so the range register
# becomes one with set and reset (dfbbp) first.
dfflegalize -cell {$_DFFSR_PNN_} 01 {t:$_ALDFF_*}

# Low-power isolation cells carry an extra supply pin, so keep them out of the mapping.
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
write_verilog -noattr -noexpr $out/tdc_ctrl.v
tee -o $out/tdc_ctrl.stat stat -liberty $lib
