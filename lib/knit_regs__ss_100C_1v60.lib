library ("knit_regs__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.5;
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template (del_5x5_0p5_154) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
    }
    power_lut_template (power_del_5x5_0p5_154) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
    }
    lu_table_template (del_5x5_0p5_308) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
    }
    power_lut_template (power_del_5x5_0p5_308) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
    }
    lu_table_template (del_5x5_0p5_77) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
    }
    power_lut_template (power_del_5x5_0p5_77) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
        index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
    }

    cell ("knit_buf_1") {
        area : 4.692;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.006634;
        leakage_power () {
            when : "!A";
            value : 0.006634;
        }
        leakage_power () {
            when : "A";
            value : 0.006634;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001847;
            rise_capacitance : 0.001849;
            fall_capacitance : 0.001846;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.077;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.1037, 0.1312, 0.2232, 0.5416, 1.661", \
                        "0.114, 0.1414, 0.2335, 0.552, 1.671", \
                        "0.1506, 0.1777, 0.2699, 0.5886, 1.708", \
                        "0.2406, 0.2682, 0.3609, 0.6811, 1.802", \
                        "0.3954, 0.4278, 0.522, 0.8427, 1.964");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05038, 0.08566, 0.212, 0.6585, 2.231", \
                        "0.05039, 0.08571, 0.212, 0.6585, 2.231", \
                        "0.05059, 0.08582, 0.2122, 0.6586, 2.231", \
                        "0.05658, 0.08992, 0.2136, 0.6591, 2.231", \
                        "0.07656, 0.103, 0.2177, 0.661, 2.232");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.1382, 0.1548, 0.1999, 0.3364, 0.8072", \
                        "0.1477, 0.1643, 0.2094, 0.3459, 0.8167", \
                        "0.1878, 0.2043, 0.2495, 0.3859, 0.8567", \
                        "0.3262, 0.3444, 0.3919, 0.5295, 1", \
                        "0.6272, 0.6534, 0.7139, 0.8618, 1.336");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03346, 0.04772, 0.095, 0.2669, 0.8933", \
                        "0.03349, 0.04787, 0.09511, 0.267, 0.8933", \
                        "0.03395, 0.04799, 0.09567, 0.2673, 0.8934", \
                        "0.04305, 0.05384, 0.09941, 0.2691, 0.8935", \
                        "0.06703, 0.08182, 0.1233, 0.282, 0.8972");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.003906, 0.004007, 0.004112, 0.004146, 0.00415", \
                        "0.003784, 0.003879, 0.003998, 0.004038, 0.004037", \
                        "0.003493, 0.003571, 0.003681, 0.003746, 0.003766", \
                        "0.003247, 0.003304, 0.003407, 0.003487, 0.003776", \
                        "0.003316, 0.003348, 0.003433, 0.003547, 0.003729");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.009053, 0.009139, 0.009234, 0.00927, 0.009292", \
                        "0.008855, 0.008956, 0.009049, 0.009086, 0.00908", \
                        "0.008622, 0.008707, 0.008803, 0.008824, 0.008851", \
                        "0.008432, 0.008492, 0.008632, 0.008749, 0.008795", \
                        "0.008524, 0.008569, 0.00867, 0.008816, 0.008902");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 5.6304;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.006115;
        leakage_power () {
            when : "!A";
            value : 0.006381;
        }
        leakage_power () {
            when : "A";
            value : 0.005849;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.001866;
            rise_capacitance : 0.001866;
            fall_capacitance : 0.001866;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.154;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.1078, 0.1273, 0.1992, 0.4853, 1.676", \
                        "0.1183, 0.1378, 0.2096, 0.4959, 1.686", \
                        "0.156, 0.1752, 0.2467, 0.5334, 1.724", \
                        "0.2607, 0.2813, 0.3534, 0.6408, 1.832", \
                        "0.4476, 0.4756, 0.555, 0.8424, 2.035");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03604, 0.05756, 0.1508, 0.5494, 2.221", \
                        "0.03604, 0.0576, 0.1508, 0.5494, 2.221", \
                        "0.03649, 0.05783, 0.1509, 0.5495, 2.221", \
                        "0.0466, 0.06422, 0.1535, 0.55, 2.221", \
                        "0.06994, 0.08768, 0.1644, 0.5529, 2.222");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.166, 0.1815, 0.2252, 0.3552, 0.8569", \
                        "0.176, 0.1915, 0.2351, 0.3652, 0.8669", \
                        "0.216, 0.2314, 0.275, 0.4049, 0.9065", \
                        "0.3624, 0.3779, 0.4222, 0.5529, 1.054", \
                        "0.7101, 0.7341, 0.7943, 0.9406, 1.446");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03425, 0.04463, 0.08174, 0.2312, 0.893", \
                        "0.03425, 0.04467, 0.08188, 0.2312, 0.893", \
                        "0.0345, 0.04489, 0.08211, 0.2316, 0.8931", \
                        "0.04026, 0.04913, 0.0846, 0.2328, 0.8933", \
                        "0.06996, 0.08162, 0.1155, 0.2515, 0.8961");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006504, 0.006703, 0.00708, 0.007315, 0.007377", \
                        "0.006422, 0.006612, 0.006988, 0.007241, 0.007297", \
                        "0.0062, 0.006356, 0.006685, 0.007017, 0.007117", \
                        "0.005872, 0.006032, 0.006232, 0.00648, 0.007014", \
                        "0.005905, 0.00597, 0.006118, 0.006421, 0.006723");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01164, 0.01184, 0.01223, 0.01244, 0.01251", \
                        "0.01149, 0.01169, 0.01206, 0.01229, 0.01234", \
                        "0.01126, 0.01145, 0.01181, 0.01202, 0.01211", \
                        "0.01096, 0.01115, 0.01147, 0.01178, 0.01191", \
                        "0.0111, 0.01118, 0.01137, 0.01173, 0.01199");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 8.4456;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.008395;
        leakage_power () {
            when : "!A";
            value : 0.009279;
        }
        leakage_power () {
            when : "A";
            value : 0.00751;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00313;
            rise_capacitance : 0.00313;
            fall_capacitance : 0.00313;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.308;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.09246, 0.1049, 0.1594, 0.4127, 1.662", \
                        "0.103, 0.1155, 0.1698, 0.4232, 1.673", \
                        "0.1406, 0.1528, 0.2067, 0.4603, 1.711", \
                        "0.2373, 0.2504, 0.3053, 0.5595, 1.811", \
                        "0.4043, 0.4233, 0.4863, 0.7405, 1.992");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.03151, 0.04503, 0.1142, 0.4661, 2.221", \
                        "0.03154, 0.04505, 0.1143, 0.4661, 2.221", \
                        "0.03207, 0.04534, 0.1143, 0.4662, 2.221", \
                        "0.04239, 0.05413, 0.1171, 0.4667, 2.221", \
                        "0.06671, 0.07645, 0.1312, 0.4693, 2.222");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.14, 0.1498, 0.1837, 0.2993, 0.8259", \
                        "0.1504, 0.1602, 0.194, 0.3097, 0.8362", \
                        "0.1911, 0.2008, 0.2346, 0.3501, 0.8766", \
                        "0.3343, 0.3444, 0.3797, 0.4964, 1.023", \
                        "0.6565, 0.6725, 0.7225, 0.8559, 1.386");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0296, 0.03609, 0.06401, 0.1964, 0.8928", \
                        "0.02961, 0.03611, 0.06415, 0.1965, 0.8928", \
                        "0.03007, 0.03652, 0.06433, 0.1969, 0.8928", \
                        "0.03626, 0.04244, 0.06941, 0.1983, 0.8935", \
                        "0.06698, 0.07482, 0.1004, 0.2173, 0.896");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01203, 0.01234, 0.0131, 0.01365, 0.01378", \
                        "0.01189, 0.01218, 0.01292, 0.01352, 0.01364", \
                        "0.01144, 0.01167, 0.01226, 0.01295, 0.0132", \
                        "0.011, 0.01107, 0.0115, 0.01232, 0.01359", \
                        "0.01116, 0.0112, 0.01146, 0.01212, 0.01287");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01998, 0.02027, 0.02105, 0.02155, 0.02171", \
                        "0.01972, 0.02002, 0.02077, 0.0213, 0.02141", \
                        "0.01933, 0.01963, 0.02033, 0.02086, 0.02104", \
                        "0.01898, 0.01915, 0.01975, 0.0205, 0.02081", \
                        "0.01928, 0.01927, 0.01961, 0.0204, 0.021");
                }
            }
        }
    }

    cell ("knit_decap_2") {
        area : 1.8768;
        cell_footprint : "knit_decap";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_decap_4") {
        area : 3.7536;
        cell_footprint : "knit_decap";
        cell_leakage_power : 0.00000002637;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_decap_6") {
        area : 5.6304;
        cell_footprint : "knit_decap";
        cell_leakage_power : 0.00000005898;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_decap_9") {
        area : 8.4456;
        cell_footprint : "knit_decap";
        cell_leakage_power : 0.00000003122;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_diode_2") {
        area : 1.8768;
        cell_footprint : "knit_diode";
        cell_leakage_power : 0.00318;
        leakage_power () {
            when : "!DIODE";
            value : 0;
        }
        leakage_power () {
            when : "DIODE";
            value : 0.006359;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("DIODE") {
            direction : input;
            capacitance : 0.0006125;
            rise_capacitance : 0.0006144;
            fall_capacitance : 0.0006106;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }

    cell ("knit_fill_1") {
        area : 0.9384;
        cell_footprint : "knit_fill";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_fill_2") {
        area : 1.8768;
        cell_footprint : "knit_fill";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_fill_4") {
        area : 3.7536;
        cell_footprint : "knit_fill";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
    }

    cell ("knit_inv_1") {
        area : 2.8152;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.003317;
        leakage_power () {
            when : "!A";
            value : 0.002698;
        }
        leakage_power () {
            when : "A";
            value : 0.003936;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.00152;
            rise_capacitance : 0.001521;
            fall_capacitance : 0.001518;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.077;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05146, 0.07802, 0.1691, 0.4872, 1.607", \
                        "0.06157, 0.08843, 0.1803, 0.499, 1.619", \
                        "0.1031, 0.1295, 0.2213, 0.5407, 1.661", \
                        "0.208, 0.2585, 0.3705, 0.6894, 1.81", \
                        "0.4172, 0.5278, 0.7698, 1.216, 2.337");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.04768, 0.08364, 0.2104, 0.6569, 2.229", \
                        "0.04769, 0.08369, 0.2104, 0.6569, 2.229", \
                        "0.0545, 0.08532, 0.2105, 0.6569, 2.229", \
                        "0.1151, 0.1444, 0.2329, 0.6575, 2.23", \
                        "0.2567, 0.3183, 0.4509, 0.7602, 2.23");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02488, 0.03591, 0.07405, 0.2078, 0.6784", \
                        "0.03528, 0.04648, 0.0848, 0.2186, 0.6893", \
                        "0.06438, 0.08172, 0.123, 0.2568, 0.7275", \
                        "0.1153, 0.1518, 0.2332, 0.3922, 0.8622", \
                        "0.1821, 0.2615, 0.435, 0.758, 1.338");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01896, 0.03327, 0.08386, 0.2621, 0.8901", \
                        "0.0194, 0.03342, 0.08393, 0.2622, 0.8901", \
                        "0.03594, 0.04668, 0.08763, 0.2623, 0.8902", \
                        "0.08242, 0.1024, 0.1495, 0.2837, 0.8906", \
                        "0.199, 0.2393, 0.3278, 0.5076, 0.9651");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.003883, 0.003931, 0.00398, 0.004, 0.004019", \
                        "0.003723, 0.003808, 0.003914, 0.00398, 0.003995", \
                        "0.003597, 0.003651, 0.003759, 0.003876, 0.003957", \
                        "0.003581, 0.003599, 0.003637, 0.003725, 0.003864", \
                        "0.003796, 0.003761, 0.003712, 0.003688, 0.003778");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0001238, 0.0001545, 0.0001734, 0.0001808, 0.0001842", \
                        "0.000007318, 0.000074, 0.0001399, 0.0001695, 0.0001797", \
                        "-0.0001618, -0.00007848, 0.00004914, 0.0001322, 0.0001667", \
                        "-0.0002561, -0.0002094, -0.00009904, 0.0000486, 0.0001361", \
                        "-0.00002811, -0.00006807, -0.0001014, -0.00004538, 0.00007344");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.002798;
        leakage_power () {
            when : "!A";
            value : 0.001914;
        }
        leakage_power () {
            when : "A";
            value : 0.003683;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.003218;
            rise_capacitance : 0.003218;
            fall_capacitance : 0.003218;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.154;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03672, 0.05443, 0.1237, 0.4083, 1.598", \
                        "0.04693, 0.06448, 0.1345, 0.4201, 1.61", \
                        "0.08612, 0.1059, 0.1754, 0.4616, 1.653", \
                        "0.1707, 0.2142, 0.3215, 0.6104, 1.802", \
                        "0.336, 0.4303, 0.6649, 1.129, 2.328");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02869, 0.05144, 0.1467, 0.5458, 2.218", \
                        "0.02868, 0.05147, 0.1467, 0.5458, 2.218", \
                        "0.04146, 0.05744, 0.1468, 0.5458, 2.218", \
                        "0.09351, 0.1185, 0.185, 0.5463, 2.218", \
                        "0.2101, 0.2647, 0.3932, 0.6788, 2.218");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01893, 0.02617, 0.05505, 0.1746, 0.675", \
                        "0.02917, 0.03656, 0.06573, 0.1855, 0.6859", \
                        "0.05189, 0.06656, 0.1039, 0.2236, 0.7241", \
                        "0.08836, 0.1195, 0.1975, 0.3592, 0.8588", \
                        "0.1232, 0.1915, 0.3597, 0.6946, 1.335");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01133, 0.02039, 0.05842, 0.2178, 0.8854", \
                        "0.01281, 0.02079, 0.05852, 0.2178, 0.8854", \
                        "0.02832, 0.03703, 0.06526, 0.2181, 0.8855", \
                        "0.06911, 0.08516, 0.1282, 0.2462, 0.8857", \
                        "0.1685, 0.2042, 0.2891, 0.4703, 0.9613");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006719, 0.006906, 0.007107, 0.007157, 0.0072", \
                        "0.006424, 0.006606, 0.006882, 0.007106, 0.00715", \
                        "0.006234, 0.00633, 0.006581, 0.006868, 0.007072", \
                        "0.006257, 0.006294, 0.006347, 0.00657, 0.006878", \
                        "0.006795, 0.006714, 0.006584, 0.006511, 0.006696");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.001144, -0.001027, -0.0009417, -0.0009147, -0.0009064", \
                        "-0.001453, -0.001259, -0.001036, -0.0009424, -0.0009157", \
                        "-0.001767, -0.001602, -0.001276, -0.001031, -0.0009402", \
                        "-0.001821, -0.001797, -0.001594, -0.001224, -0.001003", \
                        "-0.001276, -0.001369, -0.001491, -0.001418, -0.001135");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 5.6304;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.005596;
        leakage_power () {
            when : "!A";
            value : 0.003827;
        }
        leakage_power () {
            when : "A";
            value : 0.007365;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.006069;
            rise_capacitance : 0.006069;
            fall_capacitance : 0.006069;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.308;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.03425, 0.04564, 0.09783, 0.3494, 1.599", \
                        "0.04455, 0.05567, 0.1084, 0.3611, 1.611", \
                        "0.0828, 0.09681, 0.1492, 0.4024, 1.653", \
                        "0.1631, 0.1939, 0.288, 0.5512, 1.803", \
                        "0.3202, 0.386, 0.592, 1.056, 2.329");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02555, 0.03976, 0.1105, 0.4628, 2.218", \
                        "0.02556, 0.03976, 0.1105, 0.4628, 2.218", \
                        "0.03968, 0.04869, 0.1106, 0.4629, 2.218", \
                        "0.08981, 0.107, 0.1618, 0.4635, 2.218", \
                        "0.2004, 0.2396, 0.3536, 0.6226, 2.218");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01794, 0.02257, 0.04422, 0.1499, 0.6752", \
                        "0.02802, 0.03288, 0.05482, 0.1607, 0.6861", \
                        "0.04944, 0.05975, 0.09217, 0.1988, 0.7243", \
                        "0.08296, 0.1049, 0.1733, 0.3333, 0.859", \
                        "0.1114, 0.1597, 0.3075, 0.6423, 1.335");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01008, 0.01574, 0.04396, 0.1846, 0.8855", \
                        "0.01186, 0.01648, 0.044, 0.1846, 0.8856", \
                        "0.02694, 0.03296, 0.05401, 0.185, 0.8857", \
                        "0.06551, 0.0781, 0.1146, 0.219, 0.8859", \
                        "0.1617, 0.1876, 0.2625, 0.4406, 0.9614");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01313, 0.01344, 0.01395, 0.0141, 0.01419", \
                        "0.01255, 0.01282, 0.01344, 0.01397, 0.01409", \
                        "0.01221, 0.01233, 0.01278, 0.01345, 0.01393", \
                        "0.01229, 0.01233, 0.01242, 0.01287, 0.01354", \
                        "0.01339, 0.01327, 0.013, 0.01279, 0.01317");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.001952, -0.001733, -0.001497, -0.00142, -0.0014", \
                        "-0.002592, -0.002273, -0.001744, -0.001485, -0.001418", \
                        "-0.003199, -0.002976, -0.00232, -0.001691, -0.001467", \
                        "-0.003283, -0.003242, -0.002936, -0.002137, -0.001595", \
                        "-0.002116, -0.002263, -0.002544, -0.002489, -0.001862");
                }
            }
        }
    }

    cell ("knit_tap_1") {
        area : 0.9384;
        cell_footprint : "knit_tap";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }

    cell ("knit_tap_2") {
        area : 1.8768;
        cell_footprint : "knit_tap";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }

    cell ("knit_tap_4") {
        area : 3.7536;
        cell_footprint : "knit_tap";
        cell_leakage_power : 0;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
    }

    cell ("knit_tie_1") {
        area : 3.7536;
        cell_footprint : "knit_tie";
        cell_leakage_power : 0.0000000111;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0588;
        }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.21;
        }
    }

    cell ("knit_tie_2") {
        area : 5.6304;
        cell_footprint : "knit_tie";
        cell_leakage_power : 0.00000006592;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1176;
        }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.42;
        }
    }

    cell ("knit_tie_4") {
        area : 10.3224;
        cell_footprint : "knit_tie";
        cell_leakage_power : 0.0000002665;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.2352;
        }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.84;
        }
    }
}
