library ("knit_regs__ff_n40C_1v95") {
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
    nom_temperature : -40;
    nom_voltage : 1.95;
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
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
        cell_leakage_power : 0.006706;
        leakage_power () {
            when : "!A";
            value : 0.006706;
        }
        leakage_power () {
            when : "A";
            value : 0.006706;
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
            capacitance : 0.001712;
            rise_capacitance : 0.001713;
            fall_capacitance : 0.00171;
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
                    values("0.04549, 0.05906, 0.1044, 0.2598, 0.8045", \
                        "0.05305, 0.06642, 0.1117, 0.2673, 0.8122", \
                        "0.06796, 0.08115, 0.1266, 0.2824, 0.8276", \
                        "0.07696, 0.09058, 0.1351, 0.2923, 0.8359", \
                        "0.02035, 0.03969, 0.08873, 0.2448, 0.7907");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02523, 0.04308, 0.1066, 0.3308, 1.12", \
                        "0.02524, 0.04317, 0.1067, 0.3308, 1.12", \
                        "0.02679, 0.04388, 0.107, 0.331, 1.12", \
                        "0.03637, 0.05029, 0.1084, 0.3325, 1.12", \
                        "0.05318, 0.06665, 0.1165, 0.3334, 1.121");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05843, 0.06577, 0.08544, 0.1427, 0.3371", \
                        "0.06797, 0.07526, 0.09492, 0.1522, 0.3466", \
                        "0.1045, 0.112, 0.132, 0.1892, 0.3835", \
                        "0.1874, 0.1979, 0.2224, 0.285, 0.4784", \
                        "0.3751, 0.389, 0.4227, 0.494, 0.6908");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01559, 0.0216, 0.04106, 0.1104, 0.3655", \
                        "0.01562, 0.02191, 0.04134, 0.1105, 0.3655", \
                        "0.01776, 0.02312, 0.04288, 0.1115, 0.3657", \
                        "0.03065, 0.03521, 0.0527, 0.1193, 0.3673", \
                        "0.04423, 0.05203, 0.0725, 0.1316, 0.3708");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005899, 0.006103, 0.006381, 0.006528, 0.006571", \
                        "0.005567, 0.005712, 0.006001, 0.006216, 0.006291", \
                        "0.005274, 0.005381, 0.005713, 0.005449, 0.005624", \
                        "0.005892, 0.005931, 0.006113, 0.005871, 0.007439", \
                        "0.009597, 0.009606, 0.009631, 0.009966, 0.009877");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01285, 0.01298, 0.01315, 0.01323, 0.01328", \
                        "0.01251, 0.01265, 0.01282, 0.01291, 0.01293", \
                        "0.01231, 0.01244, 0.01265, 0.01279, 0.01289", \
                        "0.013, 0.01288, 0.01318, 0.01339, 0.01341", \
                        "0.01628, 0.01626, 0.0163, 0.01658, 0.01668");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 4.692;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.01006;
        leakage_power () {
            when : "!A";
            value : 0.01341;
        }
        leakage_power () {
            when : "A";
            value : 0.006709;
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
            capacitance : 0.001783;
            rise_capacitance : 0.001783;
            fall_capacitance : 0.001783;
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
                    values("0.04436, 0.05351, 0.08837, 0.2279, 0.8072", \
                        "0.05234, 0.06142, 0.09612, 0.2358, 0.8152", \
                        "0.07238, 0.08162, 0.1161, 0.2565, 0.8362", \
                        "0.08875, 0.101, 0.1367, 0.2766, 0.8578", \
                        "0.04618, 0.0636, 0.1092, 0.2492, 0.8289");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01611, 0.02692, 0.07403, 0.2743, 1.114", \
                        "0.01614, 0.02697, 0.07411, 0.2743, 1.114", \
                        "0.01911, 0.02867, 0.07465, 0.2745, 1.114", \
                        "0.03162, 0.04076, 0.07877, 0.2757, 1.114", \
                        "0.04653, 0.05829, 0.09275, 0.2777, 1.115");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.0686, 0.07574, 0.09539, 0.1512, 0.3586", \
                        "0.07802, 0.08511, 0.1047, 0.1605, 0.3679", \
                        "0.1156, 0.1227, 0.1423, 0.1982, 0.4055", \
                        "0.2122, 0.2208, 0.2454, 0.3071, 0.5158", \
                        "0.4192, 0.4312, 0.4654, 0.5422, 0.7554");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01574, 0.02048, 0.03605, 0.09632, 0.3647", \
                        "0.01576, 0.02055, 0.03639, 0.09642, 0.3647", \
                        "0.01627, 0.02127, 0.03724, 0.09752, 0.3648", \
                        "0.02976, 0.03573, 0.04935, 0.1045, 0.3669", \
                        "0.04582, 0.05227, 0.07229, 0.1276, 0.372");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.00944, 0.009718, 0.01037, 0.01089, 0.01105", \
                        "0.009232, 0.009475, 0.01004, 0.01064, 0.01086", \
                        "0.008936, 0.009074, 0.009451, 0.01056, 0.01095", \
                        "0.009275, 0.009358, 0.009515, 0.01048, 0.01153", \
                        "0.0133, 0.0132, 0.01307, 0.0133, 0.01421");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01635, 0.01658, 0.01709, 0.01738, 0.0175", \
                        "0.01603, 0.01625, 0.0167, 0.01704, 0.01712", \
                        "0.01583, 0.01597, 0.01641, 0.01676, 0.01694", \
                        "0.01656, 0.01669, 0.0168, 0.01726, 0.01761", \
                        "0.0206, 0.02022, 0.01984, 0.0201, 0.02038");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 6.5688;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.02012;
        leakage_power () {
            when : "!A";
            value : 0.02682;
        }
        leakage_power () {
            when : "A";
            value : 0.01342;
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
            capacitance : 0.003227;
            rise_capacitance : 0.003226;
            fall_capacitance : 0.003227;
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
                    values("0.03667, 0.04251, 0.06881, 0.1923, 0.8004", \
                        "0.04462, 0.05038, 0.07645, 0.2, 0.8083", \
                        "0.06156, 0.06756, 0.09345, 0.2172, 0.8258", \
                        "0.07097, 0.0797, 0.1075, 0.2312, 0.8393", \
                        "0.01661, 0.0286, 0.06682, 0.1919, 0.8009");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01291, 0.01967, 0.05462, 0.2314, 1.113", \
                        "0.01299, 0.01972, 0.05462, 0.2315, 1.113", \
                        "0.01608, 0.02196, 0.05533, 0.2318, 1.113", \
                        "0.0299, 0.03434, 0.06091, 0.2321, 1.113", \
                        "0.04114, 0.04947, 0.07636, 0.2351, 1.114");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.05644, 0.06104, 0.07621, 0.1254, 0.3429", \
                        "0.0661, 0.07067, 0.08575, 0.1349, 0.3524", \
                        "0.1033, 0.1079, 0.1232, 0.1722, 0.3896", \
                        "0.1911, 0.1973, 0.2173, 0.2728, 0.4914", \
                        "0.3853, 0.3934, 0.4213, 0.4918, 0.7148");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01251, 0.01554, 0.0272, 0.08067, 0.3638", \
                        "0.01253, 0.0156, 0.02766, 0.08075, 0.3638", \
                        "0.01409, 0.01703, 0.02841, 0.0814, 0.3639", \
                        "0.02809, 0.02931, 0.04125, 0.09072, 0.3652", \
                        "0.04205, 0.04582, 0.06231, 0.1096, 0.3695");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.015, 0.01546, 0.01669, 0.01781, 0.0181", \
                        "0.01457, 0.0149, 0.01591, 0.01717, 0.01762", \
                        "0.01415, 0.01426, 0.0149, 0.01576, 0.0167", \
                        "0.01549, 0.01518, 0.01577, 0.01666, 0.01785", \
                        "0.02341, 0.02308, 0.02311, 0.0235, 0.02476");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02784, 0.02816, 0.0292, 0.02984, 0.03007", \
                        "0.02728, 0.02761, 0.02854, 0.02925, 0.02942", \
                        "0.02685, 0.02717, 0.02792, 0.02877, 0.02922", \
                        "0.02926, 0.02873, 0.02908, 0.02987, 0.03043", \
                        "0.0372, 0.03631, 0.03554, 0.03579, 0.03646");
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
        cell_leakage_power : 0.00000006935;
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
        cell_leakage_power : 0.00000008288;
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
        cell_leakage_power : 0.0000002664;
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
        cell_leakage_power : 0.000000001948;
        leakage_power () {
            when : "!DIODE";
            value : 0;
        }
        leakage_power () {
            when : "DIODE";
            value : 0.000000003896;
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
            capacitance : 0.0004798;
            rise_capacitance : 0.0004815;
            fall_capacitance : 0.0004782;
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
        cell_leakage_power : 0.003353;
        leakage_power () {
            when : "!A";
            value : 0.00000253;
        }
        leakage_power () {
            when : "A";
            value : 0.006704;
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
            capacitance : 0.001597;
            rise_capacitance : 0.001599;
            fall_capacitance : 0.001596;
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
                    values("0.0244, 0.0377, 0.0826, 0.2378, 0.7824", \
                        "0.03456, 0.04744, 0.09231, 0.248, 0.7931", \
                        "0.06428, 0.08317, 0.1299, 0.2851, 0.8306", \
                        "0.1272, 0.1625, 0.2458, 0.4195, 0.9639", \
                        "0.2891, 0.3464, 0.4942, 0.8129, 1.437");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02193, 0.03998, 0.1036, 0.3278, 1.117", \
                        "0.02302, 0.04004, 0.1037, 0.3278, 1.117", \
                        "0.03986, 0.05376, 0.1068, 0.328, 1.117", \
                        "0.0786, 0.1038, 0.1637, 0.3435, 1.118", \
                        "0.1552, 0.1988, 0.3128, 0.5441, 1.17");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01124, 0.01586, 0.03167, 0.0869, 0.2812", \
                        "0.0165, 0.02312, 0.03971, 0.09492, 0.2892", \
                        "0.01953, 0.03217, 0.06166, 0.1236, 0.3175", \
                        "0.003518, 0.02682, 0.0818, 0.1949, 0.4185", \
                        "-0.09878, -0.05627, 0.04477, 0.2548, 0.6644");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.007272, 0.013, 0.03363, 0.1064, 0.3628", \
                        "0.0124, 0.01713, 0.03472, 0.1065, 0.3628", \
                        "0.02604, 0.03421, 0.05473, 0.1125, 0.3631", \
                        "0.05735, 0.07348, 0.1085, 0.1856, 0.3848", \
                        "0.1386, 0.1654, 0.229, 0.3662, 0.6374");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005224, 0.005379, 0.005584, 0.0057, 0.005758", \
                        "0.00502, 0.005116, 0.005327, 0.005573, 0.005686", \
                        "0.005084, 0.005068, 0.005111, 0.00527, 0.005528", \
                        "0.005829, 0.005692, 0.00551, 0.00525, 0.0053", \
                        "0.009539, 0.008949, 0.008061, 0.007041, 0.006053");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0001427, -0.00007236, -0.00001495, 0.00001293, 0.00002376", \
                        "-0.0003941, -0.0002836, -0.00009894, -0.00001523, 0.00001582", \
                        "-0.0004828, -0.0004248, -0.0002519, -0.00009505, -0.000008134", \
                        "0.0002767, 0.0001512, -0.00006338, -0.00006027, -0.00001524", \
                        "0.00439, 0.003791, 0.002646, 0.001399, 0.0006186");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 157.8;
        leakage_power () {
            when : "!A";
            value : 310.9;
        }
        leakage_power () {
            when : "A";
            value : 4.779;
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
            capacitance : 0.003195;
            rise_capacitance : 0.003196;
            fall_capacitance : 0.003194;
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
                    values("0.01905, 0.02772, 0.06203, 0.201, 0.7801", \
                        "0.02956, 0.03774, 0.07163, 0.2112, 0.7908", \
                        "0.05473, 0.06948, 0.1095, 0.2482, 0.8283", \
                        "0.1101, 0.1368, 0.2122, 0.3829, 0.9615", \
                        "0.2625, 0.3043, 0.4324, 0.7513, 1.435");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01502, 0.02645, 0.07427, 0.2746, 1.114", \
                        "0.0173, 0.02713, 0.07431, 0.2746, 1.114", \
                        "0.03325, 0.04377, 0.08069, 0.2749, 1.114", \
                        "0.06569, 0.08514, 0.1393, 0.2968, 1.114", \
                        "0.1371, 0.1671, 0.2663, 0.4994, 1.168");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.009431, 0.01244, 0.02444, 0.07384, 0.2804", \
                        "0.01322, 0.0184, 0.03246, 0.08186, 0.2884", \
                        "0.01333, 0.02314, 0.0497, 0.1105, 0.3167", \
                        "-0.007535, 0.0102, 0.05951, 0.1732, 0.4177", \
                        "-0.1195, -0.08701, 0.003751, 0.2138, 0.6631");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.005205, 0.008615, 0.02409, 0.08915, 0.3617", \
                        "0.01012, 0.01381, 0.0262, 0.08923, 0.3617", \
                        "0.02188, 0.02832, 0.04638, 0.09797, 0.362", \
                        "0.05179, 0.06261, 0.09423, 0.1702, 0.3839", \
                        "0.1256, 0.146, 0.2031, 0.339, 0.6365");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008848, 0.009099, 0.009399, 0.008581, 0.003991", \
                        "0.008573, 0.008647, 0.008749, 0.008262, 0.003819", \
                        "0.008695, 0.008617, 0.00838, 0.007537, 0.003407", \
                        "0.01005, 0.009753, 0.009021, 0.007305, 0.002623", \
                        "0.01693, 0.01575, 0.01351, 0.01, 0.003021");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.001249, -0.001035, -0.0008544, -0.0007882, -0.000832", \
                        "-0.001752, -0.00149, -0.001073, -0.0008553, -0.0008484", \
                        "-0.001769, -0.001742, -0.001451, -0.001052, -0.0008979", \
                        "0.00005728, -0.0003407, -0.000842, -0.0009604, -0.0009203", \
                        "0.008584, 0.007619, 0.005291, 0.002261, 0.0003245");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 4.692;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.01341;
        leakage_power () {
            when : "!A";
            value : 0.000009948;
        }
        leakage_power () {
            when : "A";
            value : 0.02681;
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
            capacitance : 0.006044;
            rise_capacitance : 0.006044;
            fall_capacitance : 0.006045;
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
                    values("0.01621, 0.02174, 0.04766, 0.1707, 0.7788", \
                        "0.02646, 0.03206, 0.0573, 0.1808, 0.7894", \
                        "0.04886, 0.05979, 0.09483, 0.2179, 0.8269", \
                        "0.09998, 0.1191, 0.1847, 0.3527, 0.9602", \
                        "0.2472, 0.2765, 0.3841, 0.696, 1.433");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01144, 0.01857, 0.05409, 0.231, 1.112", \
                        "0.01468, 0.02017, 0.0542, 0.231, 1.112", \
                        "0.02909, 0.03677, 0.06399, 0.2313, 1.112", \
                        "0.05778, 0.07162, 0.1202, 0.26, 1.113", \
                        "0.1263, 0.1463, 0.2285, 0.4596, 1.166");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.008377, 0.01032, 0.01934, 0.063, 0.2799", \
                        "0.01106, 0.01489, 0.02723, 0.07103, 0.2879", \
                        "0.009371, 0.01657, 0.03998, 0.09969, 0.3161", \
                        "-0.01519, -0.001884, 0.04129, 0.1535, 0.4172", \
                        "-0.1324, -0.1088, -0.02967, 0.1772, 0.6623");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.004252, 0.006245, 0.01754, 0.07496, 0.3611", \
                        "0.008742, 0.01136, 0.02075, 0.07506, 0.3612", \
                        "0.01946, 0.02403, 0.03962, 0.08626, 0.3614", \
                        "0.04699, 0.0554, 0.08254, 0.1567, 0.3834", \
                        "0.1181, 0.1324, 0.1824, 0.315, 0.636");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01693, 0.01739, 0.01865, 0.01947, 0.01981", \
                        "0.01658, 0.01677, 0.01744, 0.01881, 0.01952", \
                        "0.01713, 0.01709, 0.01707, 0.01755, 0.01888", \
                        "0.0208, 0.0202, 0.01933, 0.01807, 0.01797", \
                        "0.03742, 0.0356, 0.03143, 0.02611, 0.021");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.003737, -0.003114, -0.002591, -0.002349, -0.002281", \
                        "-0.004493, -0.004105, -0.003134, -0.002499, -0.002311", \
                        "-0.004375, -0.004288, -0.00391, -0.002969, -0.002402", \
                        "-0.0001875, -0.0009733, -0.002187, -0.002736, -0.002431", \
                        "0.01724, 0.01579, 0.01144, 0.004532, 0.0001092");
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
        cell_leakage_power : 0.00000001776;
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
        cell_leakage_power : 598.1;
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
        cell_leakage_power : 74.46;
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
