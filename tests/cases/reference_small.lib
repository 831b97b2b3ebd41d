library ("reference_small") {
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("t") {
                    values("0.110, 0.095");
                }
                cell_fall ("t") {
                    values("0.048, 0.060");
                }
                rise_transition ("t") {
                    values("0.021, 0.040");
                }
                fall_transition ("t") {
                    values("0.027, 0.033");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t") {
                    values("0.088, 0.072");
                }
                cell_fall ("t") {
                    values("0.063, 0.045");
                }
                rise_transition ("t") {
                    values("0.026");
                }
                fall_transition ("t") {
                    values("0.015, 0.021, 0.0216");
                }
            }
        }
    }
}
