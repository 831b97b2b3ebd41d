/* Made-up numbers for tests/test_mapping.py. The cell names and functions are those of sky130_fd_sc_hd,
   and nand2_1 gives ABC the two-input gate it needs. */
library ("madeup_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    lu_table_template ("tbl_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.1, 0.5, 1.5");
        index_2("0.002, 0.02, 0.05");
    }
    cell ("sky130_fd_sc_hd__clkbuf_1") {
        area : 4;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("tbl_3x3") { values("0.10, 0.50, 0.90", "0.20, 0.60, 1.00", "0.30, 0.70, 1.10"); }
                cell_fall ("tbl_3x3") { values("0.10, 0.50, 0.90", "0.20, 0.60, 1.00", "0.30, 0.70, 1.10"); }
                rise_transition ("tbl_3x3") { values("0.10, 0.50, 0.90", "0.20, 0.60, 1.00", "0.30, 0.70, 1.10"); }
                fall_transition ("tbl_3x3") { values("0.10, 0.50, 0.90", "0.20, 0.60, 1.00", "0.30, 0.70, 1.10"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkinv_4") {
        area : 9;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.03, 0.15, 0.27", "0.06, 0.18, 0.30", "0.09, 0.21, 0.33"); }
                cell_fall ("tbl_3x3") { values("0.03, 0.15, 0.27", "0.06, 0.18, 0.30", "0.09, 0.21, 0.33"); }
                rise_transition ("tbl_3x3") { values("0.03, 0.15, 0.27", "0.06, 0.18, 0.30", "0.09, 0.21, 0.33"); }
                fall_transition ("tbl_3x3") { values("0.03, 0.15, 0.27", "0.06, 0.18, 0.30", "0.09, 0.21, 0.33"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 15;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("tbl_3x3") { values("0.12, 0.60, 1.08", "0.24, 0.72, 1.20", "0.36, 0.84, 1.32"); }
                cell_fall ("tbl_3x3") { values("0.12, 0.60, 1.08", "0.24, 0.72, 1.20", "0.36, 0.84, 1.32"); }
                rise_transition ("tbl_3x3") { values("0.12, 0.60, 1.08", "0.24, 0.72, 1.20", "0.36, 0.84, 1.32"); }
                fall_transition ("tbl_3x3") { values("0.12, 0.60, 1.08", "0.24, 0.72, 1.20", "0.36, 0.84, 1.32"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("tbl_3x3") { values("0.09, 0.45, 0.81", "0.18, 0.54, 0.90", "0.27, 0.63, 0.99"); }
                cell_fall ("tbl_3x3") { values("0.09, 0.45, 0.81", "0.18, 0.54, 0.90", "0.27, 0.63, 0.99"); }
                rise_transition ("tbl_3x3") { values("0.09, 0.45, 0.81", "0.18, 0.54, 0.90", "0.27, 0.63, 0.99"); }
                fall_transition ("tbl_3x3") { values("0.09, 0.45, 0.81", "0.18, 0.54, 0.90", "0.27, 0.63, 0.99"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        area : 11;
        pin ("A0") { direction : "input"; capacitance : 0.002; }
        pin ("A1") { direction : "input"; capacitance : 0.002; }
        pin ("S") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "non_unate";
                cell_rise ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                cell_fall ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                rise_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                fall_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "non_unate";
                cell_rise ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                cell_fall ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                rise_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                fall_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                cell_rise ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                cell_fall ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                rise_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
                fall_transition ("tbl_3x3") { values("0.20, 1.00, 1.80", "0.40, 1.20, 2.00", "0.60, 1.40, 2.20"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_2") {
        area : 10;
        pin ("A1") { direction : "input"; capacitance : 0.002; }
        pin ("A2") { direction : "input"; capacitance : 0.002; }
        pin ("B1") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(!A1&!B1) | (!A2&!B1)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                cell_fall ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                rise_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                fall_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                cell_fall ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                rise_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                fall_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                cell_fall ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                rise_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
                fall_transition ("tbl_3x3") { values("0.06, 0.30, 0.54", "0.12, 0.36, 0.60", "0.18, 0.42, 0.66"); }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.05;
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                cell_fall ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                rise_transition ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                fall_transition ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                cell_fall ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                rise_transition ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
                fall_transition ("tbl_3x3") { values("0.05, 0.25, 0.45", "0.10, 0.30, 0.50", "0.15, 0.35, 0.55"); }
            }
        }
    }
}
