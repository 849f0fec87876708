/* Test case for mixvth.liberty: a multiplexer whose select arcs depend on the data inputs. */
library ("mv272_case_mux") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.0005, 0.002, 0.008, 0.03");
    }

    cell ("mv272__MUX2_TG") {
        pin ("A0") {
            direction : "input";
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0522, 0.0571, 0.0694, 0.1356", \
                            "0.0587, 0.0638, 0.0763, 0.1421", \
                            "0.0811, 0.0869, 0.0998, 0.1664");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0611, 0.0652, 0.0749, 0.1198", \
                            "0.0679, 0.0718, 0.0816, 0.1267", \
                            "0.0923, 0.0968, 0.1071, 0.1519");
                }
            }
            /* The A1 tables take their indices from the template. */
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    values ("0.0531, 0.0579, 0.0703, 0.1364", \
                            "0.0596, 0.0646, 0.0771, 0.1432", \
                            "0.0822, 0.0877, 0.1006, 0.1673");
                }
                cell_fall ("delay_template") {
                    values ("0.0619, 0.0661, 0.0757, 0.1207", \
                            "0.0688, 0.0727, 0.0824, 0.1276", \
                            "0.0931, 0.0977, 0.1079, 0.1528");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0702, 0.0755, 0.0883, 0.1549", \
                            "0.0781, 0.0836, 0.0964, 0.1627", \
                            "0.1048, 0.1106, 0.1241, 0.1911");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0744, 0.0788, 0.0889, 0.1342", \
                            "0.0826, 0.0869, 0.0972, 0.1425", \
                            "0.1102, 0.1149, 0.1256, 0.1708");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A0&A1";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0715, 0.0767, 0.0894, 0.1561", \
                            "0.0793, 0.0847, 0.0976, 0.1639", \
                            "0.1059, 0.1117, 0.1253, 0.1922");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0752, 0.0797, 0.0898, 0.1351", \
                            "0.0834, 0.0878, 0.0981, 0.1434", \
                            "0.1111, 0.1158, 0.1264, 0.1717");
                }
            }
        }
    }
}
