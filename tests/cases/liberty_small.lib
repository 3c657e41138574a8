/* A made-up two-cell library with round numbers, for the Liberty reader's tests. */
library ("small") {
    time_unit : "1ns";
    cell ("demo_nand") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0020;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0030;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.02, 0.12", \
                        "0.04, 0.14");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.01, 0.05", \
                        "0.03, 0.07");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.02, 0.10", \
                        "0.02, 0.10");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.01, 0.05", \
                        "0.01, 0.05");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "clear";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.9, 0.9", \
                        "0.9, 0.9");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.5, 0.5", \
                        "0.5, 0.5");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.3, 0.3", \
                        "0.3, 0.3");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.3, 0.3", \
                        "0.3, 0.3");
                }
            }
        }
    }
    cell ("demo_reset_only") {
        pin ("RESET_B") {
            capacitance : 0.0040;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                cell_rise ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.2, 0.2", \
                        "0.2, 0.2");
                }
                cell_fall ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.4, 0.4", \
                        "0.4, 0.4");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
                fall_transition ("delay_template") {
                    index_1("0.01, 0.1");
                    index_2("0.001, 0.011");
                    values("0.1, 0.1", \
                        "0.1, 0.1");
                }
            }
        }
    }
}
