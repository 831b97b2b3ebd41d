/* Made-up Liberty for tests/test_kit.py: the kit's header conventions, made-up cells and numbers. */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0200000000, 0.2000000000, 2.0000000000");
        index_2("0.0000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0, 0.1", "0.0, 0.2", "0.0, 0.3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.7000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sky130_fd_sc_hd__madeup_1") {
        area : 1.2500000000;
        cell_footprint : "sky130_fd_sc_hd__madeup";
        /* a comment with a stray } brace */
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pin ("S") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("R") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(S)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0300000000, 0.3000000000, 3.0000000000");
                    index_2("0.0040000000, 0.0400000000");
                    values("1, 2", "3, 4", "5, 6");
                }
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("1, 2", "3, 4", "5, 6");
                }
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_1_3_2") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("1, 2", "3, 4", "5, 6");
                }
                related_pin : "S";
                timing_sense : "negative_unate";
            }
            timing () {
                cell_fall ("del_1_3_2") {
                    index_1("0.0500000000, 0.5000000000, 5.0000000000");
                    index_2("0.0020000000, 0.0200000000");
                    values("1, 2", "3, 4", "5, 6");
                }
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }

    cell ("sky130_fd_sc_hd__madeup_2") {
        area : 2.5000000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("scalar") {
                    values("0.0000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
