# Range register for dfflibmap
# dfflibmap leaves a flip-flop with an asynchronous load unmapped, so we turn the range
# register into a flip-flop with set and reset (sky130_fd_sc_hd__dfbbp_1) before synthesis.
techmap -map +/techmap.v {t:$aldff}
dfflegalize -cell {$_DFFSR_PNN_} 01 {t:$_ALDFF_*}
