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
                    values("0.004563, 0.004712, 0.004891, 0.004959, 0.00497", \
                        "0.004337, 0.004465, 0.004639, 0.004748, 0.004766", \
                        "0.003943, 0.004041, 0.004161, 0.00466, 0.004738", \
                        "0.003875, 0.003956, 0.004103, 0.004366, 0.004268", \
                        "0.00485, 0.004884, 0.004946, 0.005191, 0.005139");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01118, 0.01129, 0.01142, 0.01147, 0.0115", \
                        "0.01085, 0.01097, 0.0111, 0.01115, 0.01115", \
                        "0.01057, 0.01068, 0.01081, 0.01089, 0.01092", \
                        "0.01064, 0.01061, 0.01081, 0.01096, 0.01118", \
                        "0.01156, 0.01157, 0.01165, 0.01183, 0.01195");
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
                    values("0.007879, 0.008136, 0.008678, 0.009072, 0.009185", \
                        "0.007729, 0.007964, 0.008466, 0.008901, 0.009027", \
                        "0.007354, 0.007523, 0.007864, 0.008238, 0.008482", \
                        "0.007171, 0.007347, 0.007553, 0.008006, 0.007724", \
                        "0.008147, 0.008216, 0.008288, 0.008573, 0.009283");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01464, 0.01487, 0.01536, 0.01564, 0.01574", \
                        "0.01435, 0.01459, 0.01503, 0.01534, 0.01541", \
                        "0.01406, 0.01424, 0.01469, 0.01498, 0.0151", \
                        "0.01404, 0.01424, 0.01445, 0.01495, 0.01525", \
                        "0.01512, 0.01511, 0.01514, 0.01553, 0.01585");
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
                    values("0.01464, 0.01504, 0.01611, 0.01703, 0.01727", \
                        "0.01437, 0.01473, 0.0157, 0.01671, 0.01701", \
                        "0.01373, 0.01394, 0.01467, 0.01584, 0.01645", \
                        "0.01353, 0.0136, 0.01419, 0.0148, 0.01466", \
                        "0.0158, 0.01574, 0.01589, 0.0165, 0.0176");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02533, 0.02566, 0.02665, 0.0273, 0.02753", \
                        "0.02486, 0.02521, 0.02611, 0.02682, 0.02698", \
                        "0.02442, 0.0247, 0.02549, 0.02621, 0.02652", \
                        "0.02441, 0.02447, 0.02524, 0.02615, 0.02705", \
                        "0.02689, 0.02663, 0.02675, 0.02748, 0.02828");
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
                    values("0.004665, 0.004774, 0.004895, 0.004954, 0.004988", \
                        "0.004447, 0.004553, 0.004734, 0.00489, 0.004943", \
                        "0.004368, 0.0044, 0.004501, 0.004676, 0.004851", \
                        "0.004546, 0.004525, 0.004476, 0.004486, 0.004664", \
                        "0.005638, 0.00546, 0.005178, 0.004855, 0.004691");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.00003685, 0.0000194, 0.00005636, 0.00007149, 0.00007821", \
                        "-0.000234, -0.0001163, -0.00001181, 0.00005005, 0.00007129", \
                        "-0.0004155, -0.000321, -0.0001533, -0.00000123, 0.00005223", \
                        "-0.0002967, -0.0003041, -0.0002693, -0.0001159, 0.000004226", \
                        "0.0008976, 0.0006854, 0.0003482, 0.00008681, 0.00004075");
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
                    values("0.008171, 0.008471, 0.008886, 0.009048, 0.009133", \
                        "0.007864, 0.008047, 0.008434, 0.008893, 0.00904", \
                        "0.007801, 0.00784, 0.008045, 0.008416, 0.008849", \
                        "0.008251, 0.008181, 0.00811, 0.008092, 0.00846", \
                        "0.0107, 0.01032, 0.009683, 0.008943, 0.008505");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.001758, -0.00155, -0.001396, -0.001342, -0.001325", \
                        "-0.002182, -0.001929, -0.001588, -0.001396, -0.00134", \
                        "-0.002457, -0.002315, -0.001924, -0.001514, -0.001375", \
                        "-0.002041, -0.002134, -0.002104, -0.001783, -0.001476", \
                        "0.0006128, 0.0002108, -0.0005737, -0.001282, -0.001412");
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
                    values("0.01595, 0.0164, 0.01736, 0.01781, 0.018", \
                        "0.01537, 0.01563, 0.01639, 0.01744, 0.01782", \
                        "0.01528, 0.01534, 0.01566, 0.01643, 0.01743", \
                        "0.01621, 0.01618, 0.01597, 0.01588, 0.01664", \
                        "0.02125, 0.02067, 0.0194, 0.01775, 0.01672");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.003098, -0.002738, -0.00232, -0.00217, -0.002128", \
                        "-0.003962, -0.003567, -0.002817, -0.002297, -0.002158", \
                        "-0.004467, -0.004249, -0.003579, -0.002571, -0.002229", \
                        "-0.003597, -0.003635, -0.003766, -0.003126, -0.002432", \
                        "0.00187, 0.001301, -0.0002336, -0.00195, -0.002311");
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
