# RANGE setup and hold at ENDD, and DONE after ENDD, on the routed controller
# CORNER=slow|fast openroad -exit flow/range_timing.tcl, after make flow

set results build/flow/orfs/results/sky130hd/tdc_ctrl/base
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set liberty {slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_100C_1v95.lib}
set corner $::env(CORNER)
if {![info exists liberty($corner)]} {
  error "CORNER must be slow or fast, not $corner"
}

read_liberty $lib/$liberty($corner)
read_db $results/6_final.odb
read_sdc flow/range_timing.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set range_register [get_pins -of_objects [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dfbb*"] \
  -filter "name == D"]
if {[llength $range_register] != 1} {
  error "expected one range register, found [llength $range_register]"
}
puts "== $corner corner, $liberty($corner)"
report_checks -from [get_ports range_in] -to $range_register -path_delay max -digits 3
report_checks -from [get_ports range_in] -to $range_register -path_delay min -digits 3
report_checks -to [get_ports done] -path_delay min -digits 3
