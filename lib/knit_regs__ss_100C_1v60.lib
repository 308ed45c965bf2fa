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
        cell_leakage_power : 0.006602;
        leakage_power () {
            when : "!A";
            value : 0.007922;
        }
        leakage_power () {
            when : "A";
            value : 0.005282;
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
            capacitance : 0.001631;
            rise_capacitance : 0.001633;
            fall_capacitance : 0.001629;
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
                    values("0.1082, 0.1359, 0.2283, 0.5471, 1.667", \
                        "0.1186, 0.1462, 0.2387, 0.5575, 1.677", \
                        "0.1552, 0.1825, 0.2751, 0.5941, 1.714", \
                        "0.2455, 0.273, 0.3659, 0.6864, 1.808", \
                        "0.4028, 0.4341, 0.528, 0.8487, 1.97");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05633, 0.0917, 0.2181, 0.6646, 2.237", \
                        "0.05634, 0.09176, 0.2181, 0.6646, 2.237", \
                        "0.05662, 0.0918, 0.2182, 0.6646, 2.237", \
                        "0.06298, 0.09572, 0.2194, 0.6652, 2.237", \
                        "0.08141, 0.1094, 0.2242, 0.6674, 2.238");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.1408, 0.1568, 0.2017, 0.3383, 0.8092", \
                        "0.1508, 0.1668, 0.2117, 0.3482, 0.8192", \
                        "0.1912, 0.2072, 0.2521, 0.3887, 0.8596", \
                        "0.3304, 0.3477, 0.3946, 0.5322, 1.003", \
                        "0.6348, 0.6598, 0.7186, 0.8657, 1.339");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03629, 0.05048, 0.09791, 0.2702, 0.8966", \
                        "0.03629, 0.05058, 0.09803, 0.2702, 0.8966", \
                        "0.03659, 0.05085, 0.09843, 0.2705, 0.8967", \
                        "0.04428, 0.05711, 0.1017, 0.272, 0.8969", \
                        "0.07153, 0.08467, 0.1261, 0.2851, 0.8999");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.004415, 0.004528, 0.004652, 0.004707, 0.004721", \
                        "0.004309, 0.004415, 0.004553, 0.004614, 0.004625", \
                        "0.004043, 0.004131, 0.004263, 0.004343, 0.004377", \
                        "0.003812, 0.003882, 0.004, 0.004109, 0.004393", \
                        "0.003894, 0.003928, 0.004024, 0.004158, 0.004361");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.009176, 0.009263, 0.009369, 0.009422, 0.00945", \
                        "0.00901, 0.009111, 0.009214, 0.009267, 0.009272", \
                        "0.008803, 0.008889, 0.008997, 0.009038, 0.009072", \
                        "0.008612, 0.008671, 0.008829, 0.008962, 0.009024", \
                        "0.00871, 0.008749, 0.008862, 0.009028, 0.00913");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 4.692;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.006051;
        leakage_power () {
            when : "!A";
            value : 0.006977;
        }
        leakage_power () {
            when : "A";
            value : 0.005124;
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
            capacitance : 0.001701;
            rise_capacitance : 0.001701;
            fall_capacitance : 0.001701;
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
                    values("0.1067, 0.1261, 0.1978, 0.4838, 1.674", \
                        "0.1172, 0.1366, 0.2083, 0.4944, 1.685", \
                        "0.155, 0.1741, 0.2455, 0.5321, 1.723", \
                        "0.2594, 0.2799, 0.3518, 0.6391, 1.831", \
                        "0.4457, 0.4735, 0.5529, 0.84, 2.032");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03651, 0.05805, 0.1513, 0.5499, 2.222", \
                        "0.03652, 0.05809, 0.1513, 0.5499, 2.222", \
                        "0.03697, 0.05833, 0.1514, 0.55, 2.222", \
                        "0.04698, 0.06458, 0.1539, 0.5505, 2.222", \
                        "0.07076, 0.08839, 0.1648, 0.5531, 2.222");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.1635, 0.1788, 0.2222, 0.352, 0.8536", \
                        "0.1738, 0.1891, 0.2325, 0.3623, 0.8639", \
                        "0.2142, 0.2294, 0.2728, 0.4024, 0.9039", \
                        "0.3606, 0.3761, 0.4201, 0.5506, 1.052", \
                        "0.7081, 0.7319, 0.7917, 0.9375, 1.442");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03434, 0.04468, 0.0817, 0.2311, 0.8931", \
                        "0.03435, 0.04472, 0.08184, 0.2312, 0.8931", \
                        "0.03469, 0.04498, 0.0821, 0.2315, 0.8932", \
                        "0.04045, 0.04992, 0.08473, 0.2326, 0.8933", \
                        "0.06957, 0.08155, 0.1151, 0.2511, 0.8959");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006834, 0.007028, 0.007388, 0.007604, 0.007661", \
                        "0.006763, 0.006947, 0.007308, 0.007543, 0.007592", \
                        "0.006559, 0.006709, 0.007026, 0.007341, 0.007432", \
                        "0.006255, 0.006408, 0.006603, 0.006853, 0.00739", \
                        "0.006299, 0.006369, 0.00651, 0.006808, 0.007107");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.0112, 0.0114, 0.01176, 0.01196, 0.01203", \
                        "0.01108, 0.01127, 0.01162, 0.01184, 0.01188", \
                        "0.01088, 0.01105, 0.01141, 0.0116, 0.01168", \
                        "0.0106, 0.01077, 0.0111, 0.01139, 0.01151", \
                        "0.01073, 0.01081, 0.011, 0.01135, 0.01161");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 6.5688;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.007703;
        leakage_power () {
            when : "!A";
            value : 0.008672;
        }
        leakage_power () {
            when : "A";
            value : 0.006734;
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
            capacitance : 0.003065;
            rise_capacitance : 0.003064;
            fall_capacitance : 0.003065;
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
                    values("0.08605, 0.09845, 0.1526, 0.4054, 1.655", \
                        "0.0966, 0.109, 0.163, 0.416, 1.666", \
                        "0.1341, 0.1462, 0.1998, 0.4529, 1.703", \
                        "0.2269, 0.2407, 0.2953, 0.5494, 1.801", \
                        "0.3856, 0.4051, 0.4684, 0.7224, 1.974");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02887, 0.04237, 0.1116, 0.4636, 2.219", \
                        "0.02887, 0.04237, 0.1116, 0.4636, 2.219", \
                        "0.02951, 0.04282, 0.1117, 0.4638, 2.219", \
                        "0.04042, 0.05121, 0.1146, 0.4639, 2.219", \
                        "0.06332, 0.07341, 0.128, 0.4667, 2.22");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.1308, 0.1405, 0.1737, 0.2881, 0.8143", \
                        "0.1412, 0.1509, 0.184, 0.2984, 0.8246", \
                        "0.1819, 0.1916, 0.2247, 0.339, 0.8651", \
                        "0.3227, 0.3338, 0.3687, 0.4844, 1.01", \
                        "0.6342, 0.6507, 0.7009, 0.8333, 1.363");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02668, 0.03319, 0.06101, 0.1937, 0.8908", \
                        "0.0267, 0.03322, 0.06118, 0.1937, 0.8908", \
                        "0.02711, 0.03358, 0.06136, 0.1942, 0.8909", \
                        "0.03719, 0.0396, 0.06653, 0.1954, 0.8913", \
                        "0.06221, 0.07024, 0.0963, 0.2129, 0.8942");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01085, 0.01115, 0.01186, 0.01232, 0.01242", \
                        "0.01069, 0.01098, 0.01167, 0.01218, 0.01227", \
                        "0.01024, 0.01045, 0.01101, 0.01158, 0.01179", \
                        "0.009787, 0.009958, 0.01032, 0.01114, 0.01229", \
                        "0.009981, 0.0101, 0.01031, 0.01091, 0.01166");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01867, 0.01896, 0.0197, 0.02011, 0.02025", \
                        "0.01841, 0.01871, 0.01941, 0.01987, 0.01995", \
                        "0.01809, 0.01832, 0.01897, 0.01945, 0.01958", \
                        "0.0177, 0.01787, 0.01842, 0.01915, 0.01941", \
                        "0.01795, 0.01808, 0.01835, 0.01907, 0.01961");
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
        cell_leakage_power : 0.003279;
        leakage_power () {
            when : "!A";
            value : 0.002657;
        }
        leakage_power () {
            when : "A";
            value : 0.0039;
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
            capacitance : 0.001516;
            rise_capacitance : 0.001518;
            fall_capacitance : 0.001515;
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
                    values("0.05225, 0.07878, 0.1698, 0.4879, 1.607", \
                        "0.06237, 0.08919, 0.181, 0.4998, 1.619", \
                        "0.1039, 0.1302, 0.222, 0.5415, 1.662", \
                        "0.2098, 0.2597, 0.3712, 0.6902, 1.811", \
                        "0.4211, 0.5306, 0.7714, 1.217, 2.337");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.04878, 0.08474, 0.2115, 0.6579, 2.231", \
                        "0.04878, 0.08476, 0.2115, 0.658, 2.231", \
                        "0.05544, 0.0863, 0.2116, 0.658, 2.231", \
                        "0.1162, 0.1452, 0.2339, 0.6586, 2.231", \
                        "0.259, 0.32, 0.4519, 0.7611, 2.231");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02521, 0.03623, 0.07436, 0.2081, 0.6787", \
                        "0.03561, 0.0468, 0.08511, 0.2189, 0.6896", \
                        "0.06501, 0.08216, 0.1234, 0.2571, 0.7278", \
                        "0.1165, 0.1528, 0.2337, 0.3925, 0.8625", \
                        "0.1849, 0.2635, 0.4361, 0.7585, 1.338");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01937, 0.03371, 0.0843, 0.2626, 0.8906", \
                        "0.0198, 0.03384, 0.08434, 0.2626, 0.8906", \
                        "0.03631, 0.04696, 0.08801, 0.2627, 0.8907", \
                        "0.08299, 0.1031, 0.1498, 0.284, 0.8911", \
                        "0.2005, 0.2403, 0.3284, 0.508, 0.9655");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.003911, 0.003958, 0.004006, 0.004026, 0.004043", \
                        "0.003752, 0.003835, 0.00394, 0.004005, 0.004021", \
                        "0.003625, 0.003678, 0.003786, 0.003902, 0.003982", \
                        "0.003607, 0.003625, 0.003664, 0.003751, 0.00389", \
                        "0.003821, 0.003786, 0.003738, 0.003714, 0.003803");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0001957, 0.0002247, 0.0002436, 0.0002517, 0.0002548", \
                        "0.00008092, 0.0001454, 0.0002103, 0.0002394, 0.0002494", \
                        "-0.00008716, -0.000005945, 0.00012, 0.0002023, 0.0002367", \
                        "-0.0001838, -0.0001378, -0.00002749, 0.0001191, 0.0002063", \
                        "0.0000416, 0.000002109, -0.00003037, 0.00002553, 0.0001439");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 128.5;
        leakage_power () {
            when : "!A";
            value : 250.2;
        }
        leakage_power () {
            when : "A";
            value : 6.816;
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
            capacitance : 0.003031;
            rise_capacitance : 0.003031;
            fall_capacitance : 0.003032;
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
                    values("0.03955, 0.05702, 0.1262, 0.4108, 1.601", \
                        "0.04971, 0.06714, 0.137, 0.4225, 1.613", \
                        "0.08975, 0.1086, 0.1779, 0.464, 1.655", \
                        "0.1787, 0.2198, 0.3245, 0.6129, 1.805", \
                        "0.3537, 0.443, 0.6715, 1.132, 2.331");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03262, 0.05538, 0.1506, 0.5497, 2.221", \
                        "0.03262, 0.05541, 0.1507, 0.5497, 2.221", \
                        "0.04396, 0.06078, 0.1508, 0.5498, 2.222", \
                        "0.09982, 0.1217, 0.1882, 0.5501, 2.222", \
                        "0.2222, 0.273, 0.3976, 0.6816, 2.222");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02024, 0.02739, 0.05622, 0.1758, 0.6762", \
                        "0.03051, 0.03782, 0.06689, 0.1866, 0.6871", \
                        "0.05496, 0.06872, 0.1051, 0.2248, 0.7252", \
                        "0.09513, 0.1242, 0.2, 0.3604, 0.86", \
                        "0.1378, 0.202, 0.3651, 0.6971, 1.336");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01294, 0.02198, 0.06, 0.2193, 0.887", \
                        "0.01412, 0.02227, 0.06013, 0.2194, 0.887", \
                        "0.03014, 0.03837, 0.06671, 0.2198, 0.8871", \
                        "0.07151, 0.0876, 0.1298, 0.2473, 0.8874", \
                        "0.1748, 0.2085, 0.2914, 0.4716, 0.9626");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006396, 0.0065, 0.006464, 0.005602, 0.001833", \
                        "0.006075, 0.006188, 0.006227, 0.00553, 0.001765", \
                        "0.005796, 0.005835, 0.005858, 0.005225, 0.001612", \
                        "0.005553, 0.005533, 0.00537, 0.00468, 0.001167", \
                        "0.005176, 0.005049, 0.004709, 0.003727, 0.00009696");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.0003222, -0.0002321, -0.0001662, -0.0001657, -0.0002615", \
                        "-0.0006078, -0.0004489, -0.000258, -0.0001945, -0.0002719", \
                        "-0.000939, -0.0007858, -0.0004922, -0.0002834, -0.0002989", \
                        "-0.001018, -0.001002, -0.0008116, -0.0004785, -0.0003678", \
                        "-0.0005367, -0.0006208, -0.0007402, -0.0006898, -0.0005207");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 4.692;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.005058;
        leakage_power () {
            when : "!A";
            value : 0.003249;
        }
        leakage_power () {
            when : "A";
            value : 0.006867;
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
            capacitance : 0.005721;
            rise_capacitance : 0.005721;
            fall_capacitance : 0.005721;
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
                    values("0.03298, 0.04435, 0.09648, 0.348, 1.597", \
                        "0.04339, 0.05447, 0.1071, 0.3597, 1.61", \
                        "0.08123, 0.09549, 0.148, 0.4011, 1.652", \
                        "0.1601, 0.1915, 0.2865, 0.55, 1.801", \
                        "0.3143, 0.3815, 0.5893, 1.055, 2.328");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02462, 0.03883, 0.1096, 0.4618, 2.217", \
                        "0.02463, 0.03882, 0.1096, 0.4619, 2.217", \
                        "0.03923, 0.04818, 0.1098, 0.462, 2.217", \
                        "0.08877, 0.106, 0.1614, 0.4625, 2.217", \
                        "0.1972, 0.2375, 0.3527, 0.6222, 2.217");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01739, 0.02202, 0.04365, 0.1493, 0.6746", \
                        "0.02741, 0.03234, 0.05426, 0.1601, 0.6855", \
                        "0.04841, 0.05885, 0.09159, 0.1983, 0.7237", \
                        "0.08093, 0.1033, 0.1723, 0.3327, 0.8584", \
                        "0.1073, 0.1564, 0.3056, 0.6413, 1.334");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.009692, 0.01537, 0.04358, 0.1843, 0.8852", \
                        "0.01169, 0.01626, 0.04369, 0.1843, 0.8852", \
                        "0.02651, 0.03264, 0.05388, 0.1846, 0.8853", \
                        "0.06498, 0.07742, 0.1144, 0.2189, 0.8855", \
                        "0.16, 0.1864, 0.262, 0.4404, 0.9612");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01225, 0.01256, 0.01305, 0.01319, 0.01328", \
                        "0.0117, 0.01196, 0.01256, 0.01307, 0.01319", \
                        "0.01138, 0.0115, 0.01193, 0.01256, 0.01303", \
                        "0.01147, 0.01151, 0.01159, 0.01201, 0.01265", \
                        "0.01259, 0.01246, 0.01218, 0.01196, 0.0123");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.001569, -0.001352, -0.00112, -0.001045, -0.001026", \
                        "-0.002193, -0.001875, -0.001357, -0.001107, -0.001043", \
                        "-0.002776, -0.002554, -0.001913, -0.001306, -0.00109", \
                        "-0.002843, -0.002789, -0.002503, -0.001735, -0.001212", \
                        "-0.00164, -0.001795, -0.002089, -0.002059, -0.001465");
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
        area : 2.8152;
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
        area : 4.692;
        cell_footprint : "knit_tie";
        cell_leakage_power : 396.5;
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
        area : 8.4456;
        cell_footprint : "knit_tie";
        cell_leakage_power : 671.7;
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
