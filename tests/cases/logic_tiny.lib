library (tiny) {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    cell ("tiny_inv") {
        area : 3.75;
        cell_leakage_power : 1.0;
        pin ("A") {
            capacitance : 0.0010;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0005, 0.0045");
                    values ("0.002, 0.006", \
                        "0.004, 0.008");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.0, 0.2");
                    index_2 ("0.0005, 0.0045");
                    values ("0.0, 0.0", \
                        "0.0, 0.0");
                }
            }
        }
    }
    cell ("tiny_dff") {
        area : 20.0;
        cell_leakage_power : 9.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020;
            clock : "true";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 1.5");
                    values ("0.02, 0.02");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 1.5");
                    values ("0.03, 0.03");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.006, 0.006", \
                        "0.006, 0.006");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.002, 0.002", \
                        "0.002, 0.002");
                }
            }
        }
    }
}
