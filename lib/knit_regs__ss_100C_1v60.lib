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
                    values("0.004546, 0.006261, 0.01205, 0.03213, 0.1027", \
                        "0.004424, 0.006133, 0.01194, 0.03202, 0.1026", \
                        "0.004133, 0.005825, 0.01162, 0.03173, 0.1023", \
                        "0.003887, 0.005558, 0.01135, 0.03147, 0.1023", \
                        "0.003956, 0.005602, 0.01137, 0.03153, 0.1023");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.008413, 0.006885, 0.001291, -0.01871, -0.08927", \
                        "0.008215, 0.006702, 0.001106, -0.01889, -0.08948", \
                        "0.007982, 0.006453, 0.0008608, -0.01916, -0.08971", \
                        "0.007792, 0.006238, 0.00069, -0.01923, -0.08977", \
                        "0.007884, 0.006315, 0.0007274, -0.01917, -0.08966");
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
                    values("0.007144, 0.009385, 0.01831, 0.05437, 0.2045", \
                        "0.007062, 0.009294, 0.01822, 0.05429, 0.2044", \
                        "0.00684, 0.009037, 0.01792, 0.05407, 0.2042", \
                        "0.006512, 0.008714, 0.01746, 0.05353, 0.2041", \
                        "0.006545, 0.008652, 0.01735, 0.05347, 0.2038");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.011, 0.009156, 0.0009938, -0.03462, -0.1846", \
                        "0.01085, 0.009012, 0.0008252, -0.03476, -0.1848", \
                        "0.01062, 0.008766, 0.0005769, -0.03504, -0.185", \
                        "0.01032, 0.008466, 0.0002409, -0.03528, -0.1852", \
                        "0.01046, 0.008497, 0.000138, -0.03533, -0.1851");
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
                    values("0.01267, 0.01553, 0.02899, 0.09278, 0.408", \
                        "0.01253, 0.01537, 0.0288, 0.09264, 0.4079", \
                        "0.01208, 0.01485, 0.02815, 0.09208, 0.4074", \
                        "0.01164, 0.01426, 0.02739, 0.09145, 0.4078", \
                        "0.0118, 0.01439, 0.02735, 0.09125, 0.4071");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01934, 0.01708, 0.00517, -0.05758, -0.3725", \
                        "0.01908, 0.01683, 0.004888, -0.05783, -0.3728", \
                        "0.01869, 0.01644, 0.004448, -0.05827, -0.3732", \
                        "0.01834, 0.01596, 0.003866, -0.05863, -0.3734", \
                        "0.01864, 0.01608, 0.003725, -0.05873, -0.3732");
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
                    values("0.004523, 0.006185, 0.01192, 0.03198, 0.1026", \
                        "0.004363, 0.006062, 0.01186, 0.03196, 0.1026", \
                        "0.004237, 0.005905, 0.0117, 0.03186, 0.1025", \
                        "0.004221, 0.005853, 0.01158, 0.03171, 0.1024", \
                        "0.004436, 0.006015, 0.01165, 0.03167, 0.1023");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0005162, -0.0021, -0.007769, -0.0278, -0.09838", \
                        "-0.0006327, -0.00218, -0.007802, -0.02781, -0.09838", \
                        "-0.0008018, -0.002333, -0.007893, -0.02785, -0.09839", \
                        "-0.0008961, -0.002463, -0.008041, -0.02793, -0.09842", \
                        "-0.0006681, -0.002322, -0.008044, -0.02803, -0.09849");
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
                    values("0.007359, 0.009587, 0.01834, 0.05421, 0.2043", \
                        "0.007064, 0.009287, 0.01811, 0.05416, 0.2043", \
                        "0.006874, 0.009011, 0.01781, 0.05392, 0.2042", \
                        "0.006897, 0.008976, 0.01758, 0.05362, 0.204", \
                        "0.007435, 0.009396, 0.01782, 0.05356, 0.2038");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.001784, -0.003709, -0.01217, -0.04797, -0.198", \
                        "-0.002093, -0.003941, -0.01227, -0.048, -0.198", \
                        "-0.002407, -0.004283, -0.01251, -0.04808, -0.1981", \
                        "-0.002461, -0.004479, -0.01283, -0.04828, -0.1981", \
                        "-0.001916, -0.00405, -0.01272, -0.04847, -0.1983");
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
                    values("0.01377, 0.01663, 0.02984, 0.09323, 0.4084", \
                        "0.01319, 0.01601, 0.02933, 0.0931, 0.4083", \
                        "0.01285, 0.01552, 0.02866, 0.09258, 0.4082", \
                        "0.01293, 0.01552, 0.0283, 0.092, 0.4078", \
                        "0.01403, 0.01646, 0.02888, 0.09192, 0.4074");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.002592, -0.004921, -0.01738, -0.08055, -0.3956", \
                        "-0.003232, -0.005461, -0.01763, -0.08061, -0.3957", \
                        "-0.003839, -0.006165, -0.0182, -0.08082, -0.3957", \
                        "-0.003923, -0.006431, -0.01882, -0.08127, -0.3958", \
                        "-0.002756, -0.005452, -0.01843, -0.08162, -0.3961");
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
