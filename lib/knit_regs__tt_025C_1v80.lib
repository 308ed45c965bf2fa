library ("knit_regs__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.002611;
        leakage_power () {
            when : "!A";
            value : 0.002611;
        }
        leakage_power () {
            when : "A";
            value : 0.002611;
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
            capacitance : 0.001892;
            rise_capacitance : 0.001894;
            fall_capacitance : 0.00189;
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
                    values("0.06335, 0.08174, 0.1433, 0.3554, 1.101", \
                        "0.07222, 0.09047, 0.1521, 0.3645, 1.11", \
                        "0.0985, 0.1167, 0.1785, 0.3912, 1.137", \
                        "0.1389, 0.1576, 0.2188, 0.4337, 1.177", \
                        "0.159, 0.1831, 0.247, 0.4602, 1.207");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03186, 0.05579, 0.1413, 0.4429, 1.505", \
                        "0.03188, 0.05587, 0.1413, 0.4429, 1.505", \
                        "0.033, 0.05639, 0.1416, 0.443, 1.505", \
                        "0.04226, 0.06086, 0.1429, 0.4438, 1.505", \
                        "0.05872, 0.07473, 0.1475, 0.4453, 1.507");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0844, 0.09499, 0.1231, 0.2059, 0.489", \
                        "0.09379, 0.1043, 0.1325, 0.2152, 0.4983", \
                        "0.1333, 0.1439, 0.1722, 0.2551, 0.5382", \
                        "0.2421, 0.256, 0.2882, 0.375, 0.6579", \
                        "0.4655, 0.4853, 0.5298, 0.6266, 0.9121");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02027, 0.02897, 0.05722, 0.1586, 0.5302", \
                        "0.02031, 0.02918, 0.05739, 0.1586, 0.5302", \
                        "0.02106, 0.0296, 0.05812, 0.159, 0.5303", \
                        "0.03446, 0.0399, 0.06626, 0.1646, 0.5312", \
                        "0.05201, 0.0626, 0.08848, 0.1792, 0.5355");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005373, 0.007564, 0.01494, 0.04037, 0.1297", \
                        "0.005147, 0.007317, 0.01469, 0.04016, 0.1295", \
                        "0.004753, 0.006894, 0.01421, 0.04007, 0.1295", \
                        "0.004685, 0.006808, 0.01416, 0.03978, 0.129", \
                        "0.00566, 0.007737, 0.015, 0.0406, 0.1299");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01037, 0.008436, 0.001364, -0.02395, -0.1132", \
                        "0.01004, 0.008119, 0.001045, -0.02426, -0.1136", \
                        "0.009759, 0.00783, 0.0007573, -0.02453, -0.1138", \
                        "0.009827, 0.007755, 0.0007618, -0.02446, -0.1136", \
                        "0.01075, 0.008714, 0.001593, -0.02359, -0.1128");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 5.6304;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.003915;
        leakage_power () {
            when : "!A";
            value : 0.005165;
        }
        leakage_power () {
            when : "A";
            value : 0.002665;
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
            capacitance : 0.001911;
            rise_capacitance : 0.001911;
            fall_capacitance : 0.001911;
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
                    values("0.06563, 0.07837, 0.1262, 0.317, 1.109", \
                        "0.07476, 0.08746, 0.1351, 0.3261, 1.119", \
                        "0.1052, 0.1178, 0.1651, 0.3565, 1.149", \
                        "0.1584, 0.1727, 0.2209, 0.4125, 1.207", \
                        "0.2014, 0.2228, 0.2791, 0.47, 1.264");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02271, 0.03725, 0.1005, 0.37, 1.5", \
                        "0.02272, 0.03732, 0.1006, 0.37, 1.5", \
                        "0.02416, 0.03823, 0.1007, 0.3702, 1.5", \
                        "0.03621, 0.04729, 0.1038, 0.3714, 1.5", \
                        "0.05628, 0.06834, 0.1153, 0.3725, 1.501");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.1023, 0.1123, 0.14, 0.22, 0.5219", \
                        "0.1118, 0.1218, 0.1494, 0.2294, 0.5313", \
                        "0.151, 0.1609, 0.1886, 0.2688, 0.5706", \
                        "0.2747, 0.286, 0.3177, 0.4011, 0.7032", \
                        "0.5323, 0.55, 0.5956, 0.6958, 1.003");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02161, 0.02809, 0.05052, 0.1388, 0.5305", \
                        "0.02162, 0.02816, 0.05079, 0.1388, 0.5305", \
                        "0.02215, 0.02865, 0.05117, 0.1396, 0.5306", \
                        "0.0324, 0.04069, 0.06031, 0.1445, 0.5312", \
                        "0.05497, 0.06434, 0.08879, 0.1656, 0.5362");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008689, 0.01153, 0.02289, 0.06862, 0.2587", \
                        "0.008539, 0.01136, 0.02268, 0.06845, 0.2585", \
                        "0.008164, 0.01092, 0.02208, 0.06779, 0.258", \
                        "0.007981, 0.01074, 0.02177, 0.06756, 0.2572", \
                        "0.008957, 0.01161, 0.0225, 0.06812, 0.2588");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01383, 0.01148, 0.001145, -0.04392, -0.2337", \
                        "0.01354, 0.0112, 0.000812, -0.04421, -0.2341", \
                        "0.01325, 0.01085, 0.0004772, -0.04457, -0.2344", \
                        "0.01323, 0.01085, 0.0002351, -0.0446, -0.2342", \
                        "0.01431, 0.01171, 0.000926, -0.04402, -0.2336");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 8.4456;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.007828;
        leakage_power () {
            when : "!A";
            value : 0.01033;
        }
        leakage_power () {
            when : "A";
            value : 0.005328;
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
            capacitance : 0.00322;
            rise_capacitance : 0.003219;
            fall_capacitance : 0.00322;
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
                    values("0.05685, 0.06502, 0.1013, 0.2702, 1.102", \
                        "0.06603, 0.07416, 0.1102, 0.2793, 1.111", \
                        "0.09481, 0.1029, 0.1387, 0.3082, 1.141", \
                        "0.1411, 0.1506, 0.1877, 0.3571, 1.191", \
                        "0.1711, 0.1859, 0.2321, 0.4011, 1.235");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01984, 0.02896, 0.07585, 0.3137, 1.5", \
                        "0.01985, 0.02897, 0.07592, 0.3137, 1.5", \
                        "0.02137, 0.03033, 0.07616, 0.314, 1.5", \
                        "0.0348, 0.03939, 0.07952, 0.315, 1.5", \
                        "0.05208, 0.06096, 0.09409, 0.3167, 1.501");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.08737, 0.09377, 0.1154, 0.1867, 0.5036", \
                        "0.09733, 0.1037, 0.1253, 0.1966, 0.5134", \
                        "0.1371, 0.1434, 0.165, 0.2366, 0.5534", \
                        "0.2546, 0.2619, 0.2875, 0.3634, 0.6806", \
                        "0.4962, 0.5079, 0.5456, 0.6386, 0.96");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0188, 0.02287, 0.03976, 0.1179, 0.5303", \
                        "0.01883, 0.02289, 0.04008, 0.118, 0.5303", \
                        "0.01938, 0.02324, 0.0403, 0.1187, 0.5305", \
                        "0.0311, 0.03722, 0.05048, 0.1243, 0.5315", \
                        "0.05327, 0.05898, 0.07764, 0.1453, 0.5352");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01545, 0.01908, 0.03622, 0.1172, 0.5162", \
                        "0.01518, 0.01876, 0.0358, 0.1169, 0.516", \
                        "0.01454, 0.01798, 0.03478, 0.116, 0.5154", \
                        "0.01434, 0.01763, 0.03429, 0.1149, 0.5136", \
                        "0.01661, 0.01978, 0.03599, 0.1166, 0.5166");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02452, 0.02162, 0.006546, -0.07284, -0.4714", \
                        "0.02405, 0.02117, 0.006006, -0.07333, -0.472", \
                        "0.02361, 0.02066, 0.00539, -0.07394, -0.4724", \
                        "0.0236, 0.02044, 0.005136, -0.07399, -0.4719", \
                        "0.02608, 0.02259, 0.006642, -0.07267, -0.4707");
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
        cell_leakage_power : 0.00000002966;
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
        cell_leakage_power : 0.00000009211;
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
        cell_leakage_power : 0.000000003122;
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
        cell_leakage_power : 0.0000009509;
        leakage_power () {
            when : "!DIODE";
            value : 0;
        }
        leakage_power () {
            when : "DIODE";
            value : 0.000001902;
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
            capacitance : 0.0005454;
            rise_capacitance : 0.0005472;
            fall_capacitance : 0.0005436;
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
        cell_leakage_power : 0.001306;
        leakage_power () {
            when : "!A";
            value : 0.00005583;
        }
        leakage_power () {
            when : "A";
            value : 0.002555;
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
            capacitance : 0.001564;
            rise_capacitance : 0.001566;
            fall_capacitance : 0.001563;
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
                    values("0.03361, 0.05165, 0.1127, 0.3247, 1.07", \
                        "0.04382, 0.06167, 0.1231, 0.3358, 1.081", \
                        "0.08058, 0.1018, 0.1626, 0.3754, 1.122", \
                        "0.1595, 0.2028, 0.2997, 0.5181, 1.264", \
                        "0.3316, 0.4145, 0.6099, 0.9886, 1.768");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03045, 0.05474, 0.1404, 0.442, 1.505", \
                        "0.03045, 0.05477, 0.1404, 0.442, 1.505", \
                        "0.04546, 0.06257, 0.1406, 0.4422, 1.505", \
                        "0.09505, 0.1219, 0.1857, 0.4453, 1.505", \
                        "0.1903, 0.2483, 0.3753, 0.6199, 1.517");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0157, 0.0224, 0.04538, 0.1258, 0.4087", \
                        "0.02414, 0.03159, 0.05467, 0.1352, 0.4181", \
                        "0.03766, 0.05261, 0.08658, 0.1682, 0.4511", \
                        "0.0467, 0.07658, 0.1441, 0.2771, 0.5678", \
                        "0.005958, 0.06478, 0.1993, 0.4623, 0.946");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01072, 0.01918, 0.04923, 0.1551, 0.5282", \
                        "0.014, 0.02093, 0.0494, 0.1551, 0.5282", \
                        "0.0298, 0.03898, 0.06245, 0.156, 0.5284", \
                        "0.0675, 0.08426, 0.1246, 0.211, 0.5316", \
                        "0.1541, 0.189, 0.267, 0.4223, 0.7264");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005475, 0.007626, 0.01495, 0.04037, 0.1297", \
                        "0.005257, 0.007406, 0.01479, 0.0403, 0.1297", \
                        "0.005178, 0.007253, 0.01455, 0.04009, 0.1296", \
                        "0.005356, 0.007378, 0.01453, 0.0399, 0.1294", \
                        "0.006448, 0.008313, 0.01523, 0.04027, 0.1294");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0008469, -0.002833, -0.009996, -0.03534, -0.1247", \
                        "-0.001044, -0.002969, -0.01006, -0.03536, -0.1247", \
                        "-0.001225, -0.003174, -0.01021, -0.03541, -0.1247", \
                        "-0.001107, -0.003157, -0.01032, -0.03553, -0.1247", \
                        "0.00008758, -0.002167, -0.009704, -0.03533, -0.1247");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.002609;
        leakage_power () {
            when : "!A";
            value : 0.0001096;
        }
        leakage_power () {
            when : "A";
            value : 0.005109;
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
            capacitance : 0.003308;
            rise_capacitance : 0.003308;
            fall_capacitance : 0.003308;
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
                    values("0.02437, 0.03638, 0.08308, 0.2729, 1.065", \
                        "0.03504, 0.0465, 0.09323, 0.2839, 1.077", \
                        "0.06663, 0.08419, 0.1329, 0.3234, 1.117", \
                        "0.1309, 0.1668, 0.2584, 0.4663, 1.259", \
                        "0.2796, 0.345, 0.5258, 0.9148, 1.763");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01866, 0.03402, 0.09839, 0.368, 1.498", \
                        "0.01925, 0.03407, 0.09842, 0.368, 1.498", \
                        "0.03602, 0.04771, 0.1006, 0.3683, 1.498", \
                        "0.0766, 0.09872, 0.1573, 0.3758, 1.498", \
                        "0.1536, 0.2003, 0.3222, 0.5705, 1.51");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01235, 0.01677, 0.0342, 0.1061, 0.4069", \
                        "0.01928, 0.02543, 0.04345, 0.1155, 0.4163", \
                        "0.02786, 0.0402, 0.07197, 0.1486, 0.4493", \
                        "0.02698, 0.05187, 0.1153, 0.2509, 0.566", \
                        "-0.03269, 0.01561, 0.1415, 0.4106, 0.9436");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006554, 0.01192, 0.03446, 0.1291, 0.5257", \
                        "0.01071, 0.01496, 0.03483, 0.1292, 0.5257", \
                        "0.02395, 0.03115, 0.05194, 0.1315, 0.5259", \
                        "0.05523, 0.06999, 0.1074, 0.1937, 0.5291", \
                        "0.1314, 0.1604, 0.2338, 0.3915, 0.7248");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008981, 0.01187, 0.0231, 0.0686, 0.2586", \
                        "0.008674, 0.01144, 0.02265, 0.06844, 0.2585", \
                        "0.008611, 0.01123, 0.02226, 0.06797, 0.2583", \
                        "0.009061, 0.01157, 0.02233, 0.06764, 0.2579", \
                        "0.01151, 0.01371, 0.0239, 0.06849, 0.258");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.002568, -0.004944, -0.01561, -0.06089, -0.2508", \
                        "-0.002992, -0.005323, -0.0158, -0.06095, -0.2508", \
                        "-0.003267, -0.005708, -0.01614, -0.06107, -0.2509", \
                        "-0.002851, -0.005528, -0.01632, -0.06133, -0.251", \
                        "-0.0001972, -0.003183, -0.01479, -0.06083, -0.2509");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 5.6304;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.005219;
        leakage_power () {
            when : "!A";
            value : 0.0002194;
        }
        leakage_power () {
            when : "A";
            value : 0.01022;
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
            capacitance : 0.006251;
            rise_capacitance : 0.006255;
            fall_capacitance : 0.006248;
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
                    values("0.0227, 0.03039, 0.0657, 0.2337, 1.065", \
                        "0.0335, 0.0407, 0.07569, 0.2446, 1.077", \
                        "0.06364, 0.07595, 0.1156, 0.2839, 1.117", \
                        "0.1247, 0.1499, 0.2296, 0.4269, 1.259", \
                        "0.2688, 0.3136, 0.4675, 0.8532, 1.763");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01652, 0.02613, 0.07392, 0.312, 1.498", \
                        "0.01742, 0.02616, 0.07401, 0.312, 1.498", \
                        "0.03409, 0.04228, 0.07847, 0.3121, 1.498", \
                        "0.07283, 0.08858, 0.1383, 0.3244, 1.498", \
                        "0.1458, 0.1779, 0.2842, 0.5297, 1.51");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01174, 0.01458, 0.02768, 0.09123, 0.407", \
                        "0.01826, 0.02258, 0.03689, 0.1006, 0.4164", \
                        "0.02577, 0.03443, 0.06194, 0.1336, 0.4494", \
                        "0.02278, 0.04001, 0.09516, 0.2289, 0.5661", \
                        "-0.04067, -0.007253, 0.1015, 0.3676, 0.9437");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.005779, 0.009151, 0.02589, 0.1094, 0.5258", \
                        "0.01007, 0.01298, 0.027, 0.1095, 0.5258", \
                        "0.02265, 0.02766, 0.04501, 0.1131, 0.526", \
                        "0.0527, 0.06347, 0.09576, 0.1785, 0.5292", \
                        "0.1263, 0.1468, 0.2104, 0.3656, 0.7249");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01676, 0.02043, 0.03746, 0.118, 0.517", \
                        "0.01618, 0.01966, 0.0365, 0.1176, 0.5168", \
                        "0.01609, 0.01937, 0.03576, 0.1166, 0.5164", \
                        "0.01702, 0.02022, 0.03608, 0.116, 0.5156", \
                        "0.02206, 0.02471, 0.03951, 0.1179, 0.5157");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.003908, -0.006773, -0.02242, -0.1023, -0.5011", \
                        "-0.004772, -0.007602, -0.02292, -0.1024, -0.5011", \
                        "-0.005277, -0.008284, -0.02368, -0.1027, -0.5012", \
                        "-0.004407, -0.00767, -0.02387, -0.1033, -0.5014", \
                        "0.00106, -0.002734, -0.02034, -0.1021, -0.5013");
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
        cell_leakage_power : 0.00000002342;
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
        cell_leakage_power : 0.00000003747;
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
        cell_leakage_power : 0.0000001374;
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
