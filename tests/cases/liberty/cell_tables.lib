library ("nokit_tables") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_template_3x4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
    }
    cell ("nokit_nand2") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            rise_capacitance : 0.00215;
            fall_capacitance : 0.00205;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.00235;
            fall_capacitance : 0.00225;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.311, 0.312, 0.313, 0.314", \
                            "0.321, 0.322, 0.323, 0.324", \
                            "0.331, 0.332, 0.333, 0.334");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.411, 0.412, 0.413, 0.414", \
                            "0.421, 0.422, 0.423, 0.424", \
                            "0.431, 0.432, 0.433, 0.434");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.02, 0.2, 1");
                    index_2 ("0.002, 0.005, 0.03, 0.09");
                    values ("0.511, 0.512, 0.513, 0.514", \
                            "0.521, 0.522, 0.523, 0.524", \
                            "0.531, 0.532, 0.533, 0.534");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.02, 0.2, 1");
                    index_2 ("0.002, 0.005, 0.03, 0.09");
                    values ("0.611, 0.612, 0.613, 0.614", \
                            "0.621, 0.622, 0.623, 0.624", \
                            "0.631, 0.632, 0.633, 0.634");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.02, 0.2, 1");
                    index_2 ("0.002, 0.005, 0.03, 0.09");
                    values ("0.711, 0.712, 0.713, 0.714", \
                            "0.721, 0.722, 0.723, 0.724", \
                            "0.731, 0.732, 0.733, 0.734");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.02, 0.2, 1");
                    index_2 ("0.002, 0.005, 0.03, 0.09");
                    values ("0.811, 0.812, 0.813, 0.814", \
                            "0.821, 0.822, 0.823, 0.824", \
                            "0.831, 0.832, 0.833, 0.834");
                }
            }
        }
    }
    cell ("nokit_xor2") {
        area : 8.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.00315;
            fall_capacitance : 0.00305;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0032;
            rise_capacitance : 0.00325;
            fall_capacitance : 0.00315;
        }
        pin ("X") {
            direction : "output";
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "!B";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.111, 0.112, 0.113, 0.114", \
                            "0.121, 0.122, 0.123, 0.124", \
                            "0.131, 0.132, 0.133, 0.134");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.211, 0.212, 0.213, 0.214", \
                            "0.221, 0.222, 0.223, 0.224", \
                            "0.231, 0.232, 0.233, 0.234");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.311, 0.312, 0.313, 0.314", \
                            "0.321, 0.322, 0.323, 0.324", \
                            "0.331, 0.332, 0.333, 0.334");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.411, 0.412, 0.413, 0.414", \
                            "0.421, 0.422, 0.423, 0.424", \
                            "0.431, 0.432, 0.433, 0.434");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                when : "B";
                cell_rise ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.511, 0.512, 0.513, 0.514", \
                            "0.521, 0.522, 0.523, 0.524", \
                            "0.531, 0.532, 0.533, 0.534");
                }
                rise_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.611, 0.612, 0.613, 0.614", \
                            "0.621, 0.622, 0.623, 0.624", \
                            "0.631, 0.632, 0.633, 0.634");
                }
                cell_fall ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.711, 0.712, 0.713, 0.714", \
                            "0.721, 0.722, 0.723, 0.724", \
                            "0.731, 0.732, 0.733, 0.734");
                }
                fall_transition ("delay_template_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.02, 0.06");
                    values ("0.811, 0.812, 0.813, 0.814", \
                            "0.821, 0.822, 0.823, 0.824", \
                            "0.831, 0.832, 0.833, 0.834");
                }
            }
        }
    }
}
