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
        area : 3.7536;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.002611;
        leakage_power () {
            when : "!A";
            value : 0.002611;
        }
        leakage_power () {
            when : "A";
            value : 0.00261;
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
            capacitance : 0.001655;
            rise_capacitance : 0.001657;
            fall_capacitance : 0.001654;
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
                    values("0.06067, 0.07923, 0.141, 0.3532, 1.098", \
                        "0.06958, 0.088, 0.1498, 0.3623, 1.108", \
                        "0.09511, 0.1134, 0.1753, 0.3886, 1.134", \
                        "0.1335, 0.1522, 0.2135, 0.4282, 1.173", \
                        "0.1501, 0.1744, 0.2383, 0.4516, 1.199");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03083, 0.0548, 0.1403, 0.442, 1.504", \
                        "0.03084, 0.05485, 0.1403, 0.442, 1.504", \
                        "0.03217, 0.05549, 0.1405, 0.4421, 1.505", \
                        "0.03908, 0.06093, 0.1416, 0.4431, 1.505", \
                        "0.05674, 0.07511, 0.1466, 0.4443, 1.506");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.07974, 0.09027, 0.1182, 0.2007, 0.4838", \
                        "0.08953, 0.09999, 0.1279, 0.2104, 0.4935", \
                        "0.1293, 0.1397, 0.1678, 0.2505, 0.5335", \
                        "0.2367, 0.2497, 0.2819, 0.3682, 0.6511", \
                        "0.456, 0.4757, 0.5199, 0.6154, 0.9002");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01957, 0.02823, 0.05649, 0.1583, 0.5301", \
                        "0.01961, 0.02848, 0.05671, 0.1583, 0.5301", \
                        "0.0205, 0.02877, 0.05754, 0.1586, 0.5303", \
                        "0.03195, 0.04053, 0.06503, 0.1645, 0.5307", \
                        "0.05096, 0.06168, 0.08746, 0.1778, 0.5347");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005328, 0.007539, 0.01494, 0.04038, 0.1297", \
                        "0.005122, 0.007315, 0.0147, 0.04018, 0.1295", \
                        "0.00478, 0.006933, 0.01428, 0.04016, 0.1296", \
                        "0.004756, 0.006862, 0.01424, 0.0398, 0.1292", \
                        "0.005749, 0.007852, 0.01511, 0.04071, 0.13");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.009586, 0.007673, 0.0006174, -0.02468, -0.114", \
                        "0.009316, 0.007408, 0.0003475, -0.02494, -0.1143", \
                        "0.009071, 0.00715, 0.00009816, -0.02516, -0.1145", \
                        "0.009182, 0.007108, 0.0001223, -0.02511, -0.1142", \
                        "0.01007, 0.008063, 0.0009589, -0.02422, -0.1134");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 3.7536;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.003914;
        leakage_power () {
            when : "!A";
            value : 0.005164;
        }
        leakage_power () {
            when : "A";
            value : 0.002664;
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
            capacitance : 0.001616;
            rise_capacitance : 0.001616;
            fall_capacitance : 0.001616;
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
                    values("0.06011, 0.07274, 0.1205, 0.3111, 1.104", \
                        "0.06929, 0.08185, 0.1294, 0.3202, 1.113", \
                        "0.09859, 0.1111, 0.1584, 0.3497, 1.143", \
                        "0.1465, 0.1614, 0.209, 0.4003, 1.195", \
                        "0.1815, 0.2025, 0.2578, 0.4482, 1.242");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02182, 0.03648, 0.1, 0.3696, 1.499", \
                        "0.02183, 0.03653, 0.1001, 0.3696, 1.499", \
                        "0.02333, 0.03755, 0.1003, 0.3697, 1.499", \
                        "0.03601, 0.04709, 0.1033, 0.3709, 1.499", \
                        "0.05503, 0.06699, 0.1139, 0.3723, 1.5");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.09189, 0.1014, 0.1279, 0.2063, 0.5078", \
                        "0.1018, 0.1112, 0.1376, 0.2161, 0.5176", \
                        "0.1415, 0.1508, 0.1773, 0.2559, 0.5575", \
                        "0.2603, 0.2723, 0.3024, 0.3846, 0.6863", \
                        "0.5071, 0.5245, 0.5684, 0.6658, 0.9709");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02006, 0.0263, 0.0484, 0.1371, 0.5301", \
                        "0.02008, 0.02639, 0.0486, 0.1372, 0.5301", \
                        "0.02065, 0.02687, 0.04901, 0.138, 0.5303", \
                        "0.03304, 0.0372, 0.05748, 0.1434, 0.5311", \
                        "0.0543, 0.06349, 0.08629, 0.1629, 0.535");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008358, 0.01121, 0.02257, 0.06826, 0.2583", \
                        "0.008217, 0.01104, 0.02236, 0.06811, 0.2582", \
                        "0.007876, 0.01063, 0.02181, 0.06762, 0.2578", \
                        "0.007706, 0.01046, 0.02156, 0.06711, 0.2569", \
                        "0.008858, 0.01135, 0.02231, 0.06799, 0.2585");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01211, 0.009776, -0.0005771, -0.04566, -0.2355", \
                        "0.01187, 0.009535, -0.0008685, -0.04591, -0.2358", \
                        "0.01164, 0.009241, -0.001151, -0.04624, -0.236", \
                        "0.01159, 0.009175, -0.001345, -0.04624, -0.2358", \
                        "0.01284, 0.01009, -0.0006148, -0.04558, -0.2352");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 6.5688;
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
            capacitance : 0.003015;
            rise_capacitance : 0.003015;
            fall_capacitance : 0.003015;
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
                    values("0.05395, 0.06202, 0.09805, 0.2668, 1.099", \
                        "0.06312, 0.07114, 0.107, 0.2759, 1.108", \
                        "0.09112, 0.09916, 0.1347, 0.3038, 1.136", \
                        "0.1351, 0.1442, 0.1811, 0.35, 1.183", \
                        "0.1597, 0.174, 0.2199, 0.3887, 1.222");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01913, 0.02827, 0.07527, 0.3132, 1.499", \
                        "0.01913, 0.02831, 0.07533, 0.3132, 1.499", \
                        "0.02082, 0.02972, 0.07562, 0.3133, 1.499", \
                        "0.0326, 0.04089, 0.07993, 0.3141, 1.499", \
                        "0.05068, 0.05816, 0.09329, 0.3157, 1.5");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.08244, 0.08865, 0.1097, 0.18, 0.4966", \
                        "0.09245, 0.09863, 0.1195, 0.1899, 0.5065", \
                        "0.1323, 0.1384, 0.1594, 0.23, 0.5466", \
                        "0.246, 0.2546, 0.2794, 0.3544, 0.6714", \
                        "0.4816, 0.4931, 0.5302, 0.6218, 0.9427");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01753, 0.02152, 0.03828, 0.1166, 0.5296", \
                        "0.01756, 0.02157, 0.03858, 0.1167, 0.5296", \
                        "0.01794, 0.02212, 0.03885, 0.1173, 0.5297", \
                        "0.03173, 0.03358, 0.04953, 0.1235, 0.5309", \
                        "0.05174, 0.05584, 0.07608, 0.142, 0.5341");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01455, 0.01817, 0.03525, 0.1161, 0.5151", \
                        "0.01427, 0.01783, 0.03482, 0.1158, 0.5149", \
                        "0.01363, 0.01705, 0.03383, 0.1152, 0.5146", \
                        "0.01366, 0.01681, 0.03349, 0.1142, 0.5128", \
                        "0.0157, 0.01905, 0.03516, 0.1157, 0.5153");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02308, 0.02019, 0.005055, -0.07441, -0.473", \
                        "0.02263, 0.01974, 0.004565, -0.07488, -0.4736", \
                        "0.02219, 0.01923, 0.003925, -0.07546, -0.474", \
                        "0.02242, 0.01901, 0.003686, -0.07548, -0.4734", \
                        "0.02477, 0.02133, 0.005315, -0.07405, -0.4721");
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
            value : 0.00005575;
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
            capacitance : 0.00148;
            rise_capacitance : 0.001481;
            fall_capacitance : 0.001478;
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
                    values("0.03474, 0.05267, 0.1136, 0.3256, 1.071", \
                        "0.04498, 0.06276, 0.1241, 0.3368, 1.082", \
                        "0.08224, 0.103, 0.1637, 0.3764, 1.123", \
                        "0.1632, 0.2054, 0.3011, 0.5192, 1.265", \
                        "0.3387, 0.4199, 0.6131, 0.9901, 1.769");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03234, 0.05663, 0.1423, 0.4439, 1.506", \
                        "0.03233, 0.05669, 0.1423, 0.4439, 1.506", \
                        "0.04668, 0.064, 0.1426, 0.4441, 1.506", \
                        "0.09717, 0.1239, 0.187, 0.447, 1.507", \
                        "0.1957, 0.2521, 0.3773, 0.6212, 1.518");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01608, 0.02276, 0.04572, 0.1261, 0.409", \
                        "0.02468, 0.03197, 0.05502, 0.1355, 0.4184", \
                        "0.03886, 0.05347, 0.08705, 0.1686, 0.4514", \
                        "0.04934, 0.07833, 0.1452, 0.2775, 0.5681", \
                        "0.01107, 0.06848, 0.2015, 0.4635, 0.9465");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01135, 0.01986, 0.04988, 0.1558, 0.5288", \
                        "0.01451, 0.0215, 0.05006, 0.1558, 0.5288", \
                        "0.0305, 0.03959, 0.06299, 0.1566, 0.529", \
                        "0.06905, 0.08575, 0.1255, 0.2115, 0.5322", \
                        "0.1573, 0.1911, 0.2684, 0.4231, 0.7269");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005566, 0.007705, 0.01502, 0.04043, 0.1298", \
                        "0.005353, 0.007494, 0.01486, 0.04037, 0.1297", \
                        "0.00527, 0.007344, 0.01464, 0.04016, 0.1297", \
                        "0.005441, 0.007467, 0.01462, 0.03998, 0.1295", \
                        "0.006522, 0.008394, 0.01532, 0.04035, 0.1295");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0006354, -0.002631, -0.009796, -0.03514, -0.1245", \
                        "-0.0008222, -0.002758, -0.009861, -0.03516, -0.1245", \
                        "-0.001003, -0.002955, -0.009997, -0.03521, -0.1245", \
                        "-0.0008981, -0.002936, -0.01011, -0.03532, -0.1245", \
                        "0.0002876, -0.001958, -0.009489, -0.03511, -0.1245");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 2.8152;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.002609;
        leakage_power () {
            when : "!A";
            value : 0.0001094;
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
            capacitance : 0.002905;
            rise_capacitance : 0.002907;
            fall_capacitance : 0.002904;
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
                    values("0.02334, 0.03532, 0.08197, 0.2718, 1.064", \
                        "0.0341, 0.04553, 0.09219, 0.2828, 1.075", \
                        "0.06502, 0.08297, 0.1319, 0.3223, 1.116", \
                        "0.1279, 0.1646, 0.2571, 0.4653, 1.258", \
                        "0.2747, 0.3414, 0.5235, 0.9135, 1.762");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01779, 0.03316, 0.09753, 0.3672, 1.497", \
                        "0.01857, 0.03319, 0.09758, 0.3672, 1.497", \
                        "0.03548, 0.04729, 0.09981, 0.3674, 1.497", \
                        "0.07544, 0.09812, 0.1569, 0.3749, 1.497", \
                        "0.1504, 0.1981, 0.3209, 0.5699, 1.509");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01192, 0.01634, 0.03377, 0.1057, 0.4065", \
                        "0.01868, 0.02496, 0.04303, 0.115, 0.4159", \
                        "0.02679, 0.03939, 0.07143, 0.1481, 0.4488", \
                        "0.02503, 0.05036, 0.1144, 0.2504, 0.5655", \
                        "-0.03616, 0.01298, 0.14, 0.4098, 0.9431");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006233, 0.01158, 0.03416, 0.1288, 0.5254", \
                        "0.01052, 0.01478, 0.03448, 0.1288, 0.5254", \
                        "0.02358, 0.03078, 0.05175, 0.1312, 0.5256", \
                        "0.05418, 0.06965, 0.107, 0.1935, 0.5288", \
                        "0.1294, 0.1589, 0.233, 0.3912, 0.7247");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008187, 0.01107, 0.02228, 0.06778, 0.2578", \
                        "0.0079, 0.01066, 0.02186, 0.06763, 0.2577", \
                        "0.00785, 0.01047, 0.02149, 0.06717, 0.2575", \
                        "0.008307, 0.01082, 0.02156, 0.06687, 0.2571", \
                        "0.01079, 0.01298, 0.02315, 0.06773, 0.2572");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.00217, -0.004548, -0.01522, -0.0605, -0.2504", \
                        "-0.002581, -0.004914, -0.0154, -0.06055, -0.2504", \
                        "-0.002838, -0.005282, -0.01573, -0.06067, -0.2505", \
                        "-0.002408, -0.005079, -0.01589, -0.06092, -0.2506", \
                        "0.000281, -0.002717, -0.01434, -0.0604, -0.2505");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 4.692;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.005218;
        leakage_power () {
            when : "!A";
            value : 0.0002191;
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
            capacitance : 0.005777;
            rise_capacitance : 0.00578;
            fall_capacitance : 0.005774;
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
                    values("0.02189, 0.02954, 0.06477, 0.2327, 1.064", \
                        "0.03276, 0.03993, 0.07485, 0.2436, 1.076", \
                        "0.06236, 0.0749, 0.1148, 0.2831, 1.116", \
                        "0.1224, 0.148, 0.2284, 0.4262, 1.259", \
                        "0.2652, 0.3105, 0.4655, 0.8522, 1.762");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0159, 0.0255, 0.07331, 0.3113, 1.497", \
                        "0.01697, 0.02553, 0.07341, 0.3114, 1.497", \
                        "0.03348, 0.042, 0.07795, 0.3114, 1.497", \
                        "0.07095, 0.08791, 0.1379, 0.3239, 1.498", \
                        "0.1436, 0.1761, 0.2832, 0.5294, 1.51");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01139, 0.01421, 0.02731, 0.09085, 0.4067", \
                        "0.01776, 0.02214, 0.03653, 0.1002, 0.4161", \
                        "0.02494, 0.03371, 0.06145, 0.1333, 0.449", \
                        "0.02131, 0.03884, 0.09443, 0.2284, 0.5657", \
                        "-0.04349, -0.009446, 0.1002, 0.3669, 0.9433");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.005578, 0.008898, 0.02566, 0.1092, 0.5256", \
                        "0.009834, 0.01288, 0.02679, 0.1093, 0.5256", \
                        "0.02209, 0.02747, 0.04489, 0.113, 0.5258", \
                        "0.05208, 0.0631, 0.09541, 0.1784, 0.529", \
                        "0.1248, 0.1457, 0.2098, 0.3654, 0.7248");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01554, 0.0192, 0.03619, 0.1167, 0.5157", \
                        "0.015, 0.01847, 0.03527, 0.1163, 0.5155", \
                        "0.01494, 0.01821, 0.03458, 0.1153, 0.5151", \
                        "0.01588, 0.01907, 0.03492, 0.1148, 0.5144", \
                        "0.02096, 0.0236, 0.03837, 0.1167, 0.5145");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.003287, -0.006163, -0.02183, -0.1017, -0.5005", \
                        "-0.004125, -0.006965, -0.02231, -0.1018, -0.5005", \
                        "-0.004597, -0.007605, -0.02303, -0.1021, -0.5006", \
                        "-0.003707, -0.00695, -0.02318, -0.1026, -0.5008", \
                        "0.001821, -0.001989, -0.01962, -0.1014, -0.5006");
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
        cell_leakage_power : 0.00000007494;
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
        cell_leakage_power : 781.3;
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
