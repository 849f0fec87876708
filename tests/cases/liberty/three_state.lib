/* Test case for mixvth.liberty: a three-state buffer that floats while TE_B is high. */
library ("mv272_case_three_state") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.0005, 0.002, 0.008, 0.03");
    }

    cell ("mv272__EBUFN_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0806, 0.0839, 0.0911, 0.1187", \
                            "0.0872, 0.0905, 0.0978, 0.1254", \
                            "0.1093, 0.1131, 0.1209, 0.1486");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0953, 0.0981, 0.1043, 0.1269", \
                            "0.1027, 0.1055, 0.1118, 0.1344", \
                            "0.1288, 0.1319, 0.1385, 0.1612");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0655, 0.0689, 0.0767, 0.1045", \
                            "0.0722, 0.0757, 0.0874, 0.1113", \
                            "0.0948, 0.0986, 0.1068, 0.1349");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0498, 0.0527, 0.0589, 0.0815", \
                            "0.0562, 0.0591, 0.0652, 0.0879", \
                            "0.0775, 0.0807, 0.0871, 0.1098");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0351, 0.0362, 0.0387, 0.0392", \
                            "0.0378, 0.0389, 0.0413, 0.0418", \
                            "0.0466, 0.0477, 0.0501, 0.0506");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0248, 0.0259, 0.0281, 0.0286", \
                            "0.0273, 0.0284, 0.0297, 0.0311", \
                            "0.0357, 0.0368, 0.0391, 0.0396");
                }
            }
        }
    }
}
