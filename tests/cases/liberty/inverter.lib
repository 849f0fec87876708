/* Test case for mixvth.liberty: an inverter with timing and a tap without. */
library ("mv272_case_inverter") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }

    cell ("mv272__INV_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0211, 0.0262, 0.0385, 0.1102", \
                            "0.0298, 0.0351, 0.0427, 0.1189", \
                            "0.0513, 0.0569, 0.0672, 0.1421");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0162, 0.0201, 0.0274, 0.0788", \
                            "0.0236, 0.0259, 0.03185, 0.0861", \
                            "0.0417, 0.0446, 0.0528, 0.1043");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0186, 0.0279, 0.0533, 0.1592", \
                            "0.0241, 0.0318, 0.0567, 0.1608", \
                            "0.0502, 0.0561, 0.0765, 0.1709");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0121, 0.0178, 0.0342, 0.1011", \
                            "0.0189, 0.0226, 0.0371, 0.1027", \
                            "0.0413, 0.0446, 0.0551, 0.1124");
                }
            }
        }
    }

    /* The tap has supply pins only, so it has no timing. */
    cell ("mv272__TAP") {
        area : 1.7664;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }
}
