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
        area : 3.7536;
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
            capacitance : 0.001691;
            rise_capacitance : 0.001692;
            fall_capacitance : 0.00169;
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
                    values("0.04159, 0.05518, 0.1005, 0.2557, 0.8004", \
                        "0.0491, 0.06245, 0.1077, 0.2632, 0.808", \
                        "0.06311, 0.07632, 0.1217, 0.2777, 0.8229", \
                        "0.06942, 0.08435, 0.1288, 0.2851, 0.8297", \
                        "0.00903, 0.02944, 0.07913, 0.2355, 0.7811");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0218, 0.03967, 0.1032, 0.3274, 1.117", \
                        "0.02185, 0.03973, 0.1033, 0.3274, 1.117", \
                        "0.02357, 0.04055, 0.1038, 0.3276, 1.117", \
                        "0.03343, 0.04734, 0.105, 0.3288, 1.117", \
                        "0.04921, 0.062, 0.1125, 0.3297, 1.118");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05417, 0.06166, 0.08127, 0.1383, 0.3327", \
                        "0.06378, 0.07123, 0.09083, 0.1478, 0.3422", \
                        "0.09978, 0.1076, 0.1278, 0.1848, 0.3791", \
                        "0.1804, 0.1912, 0.216, 0.278, 0.4717", \
                        "0.3642, 0.379, 0.4126, 0.4838, 0.6799");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01388, 0.01992, 0.03935, 0.1089, 0.3642", \
                        "0.01397, 0.02022, 0.03967, 0.1089, 0.3642", \
                        "0.01596, 0.02164, 0.0407, 0.11, 0.3644", \
                        "0.02737, 0.03387, 0.0516, 0.119, 0.3663", \
                        "0.04155, 0.04988, 0.07047, 0.1321, 0.3684");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005945, 0.008552, 0.01727, 0.04716, 0.152", \
                        "0.005616, 0.00815, 0.01689, 0.04686, 0.1518", \
                        "0.005357, 0.007864, 0.01662, 0.04613, 0.1511", \
                        "0.006108, 0.00845, 0.01708, 0.04661, 0.153", \
                        "0.009828, 0.01215, 0.02065, 0.05072, 0.1554");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01092, 0.00867, 0.0003879, -0.0293, -0.1341", \
                        "0.0106, 0.008357, 0.00006695, -0.0296, -0.1344", \
                        "0.01045, 0.008177, -0.000044, -0.02969, -0.1344", \
                        "0.01122, 0.00868, 0.0004596, -0.02903, -0.134", \
                        "0.01461, 0.01217, 0.00368, -0.02583, -0.1306");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 3.7536;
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
            capacitance : 0.001652;
            rise_capacitance : 0.001652;
            fall_capacitance : 0.001652;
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
                    values("0.04142, 0.05053, 0.08539, 0.2249, 0.8041", \
                        "0.04938, 0.05841, 0.09311, 0.2328, 0.8121", \
                        "0.06802, 0.07713, 0.1117, 0.2519, 0.8316", \
                        "0.08194, 0.09356, 0.1288, 0.2692, 0.8497", \
                        "0.03349, 0.05069, 0.09572, 0.2354, 0.8148");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01548, 0.02634, 0.07364, 0.274, 1.113", \
                        "0.01548, 0.02638, 0.07372, 0.274, 1.113", \
                        "0.01796, 0.02816, 0.07411, 0.2743, 1.113", \
                        "0.03156, 0.03726, 0.0769, 0.2754, 1.113", \
                        "0.04584, 0.05583, 0.09136, 0.2772, 1.115");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.06317, 0.07003, 0.08889, 0.1436, 0.3508", \
                        "0.07271, 0.07952, 0.0983, 0.153, 0.3602", \
                        "0.1102, 0.117, 0.1359, 0.1905, 0.3976", \
                        "0.2021, 0.2115, 0.2356, 0.2958, 0.5041", \
                        "0.4038, 0.4157, 0.4487, 0.5232, 0.7351");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01474, 0.01928, 0.03456, 0.09512, 0.3644", \
                        "0.01476, 0.01937, 0.0349, 0.0952, 0.3644", \
                        "0.01555, 0.02033, 0.03554, 0.09659, 0.3647", \
                        "0.0301, 0.03323, 0.04823, 0.1052, 0.3666", \
                        "0.04538, 0.05152, 0.07069, 0.1246, 0.3708");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.009527, 0.01286, 0.02623, 0.07994, 0.303", \
                        "0.009302, 0.01259, 0.02586, 0.07966, 0.3028", \
                        "0.00902, 0.01222, 0.02525, 0.07933, 0.3026", \
                        "0.009465, 0.01247, 0.02546, 0.07985, 0.3039", \
                        "0.01342, 0.0165, 0.02903, 0.08259, 0.3063");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01422, 0.01143, -0.000744, -0.05366, -0.2764", \
                        "0.01391, 0.01111, -0.001105, -0.05398, -0.2768", \
                        "0.01373, 0.01082, -0.001404, -0.05425, -0.2769", \
                        "0.01458, 0.01151, -0.001021, -0.0537, -0.2763", \
                        "0.01871, 0.01517, 0.002206, -0.05083, -0.2734");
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
            capacitance : 0.003087;
            rise_capacitance : 0.003087;
            fall_capacitance : 0.003087;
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
                    values("0.03726, 0.04309, 0.06938, 0.1929, 0.801", \
                        "0.04521, 0.05096, 0.07702, 0.2006, 0.8089", \
                        "0.06224, 0.0682, 0.09409, 0.2178, 0.8265", \
                        "0.07232, 0.08052, 0.1082, 0.2319, 0.8402", \
                        "0.01846, 0.03004, 0.06793, 0.1929, 0.8018");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01344, 0.02022, 0.05518, 0.232, 1.113", \
                        "0.01348, 0.02029, 0.05524, 0.232, 1.113", \
                        "0.01643, 0.02254, 0.05583, 0.2324, 1.113", \
                        "0.03025, 0.03515, 0.06152, 0.2327, 1.113", \
                        "0.0412, 0.0501, 0.07714, 0.2357, 1.114");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.05697, 0.0615, 0.0766, 0.1258, 0.3433", \
                        "0.06665, 0.07114, 0.08615, 0.1354, 0.3529", \
                        "0.1039, 0.1084, 0.1236, 0.1727, 0.3901", \
                        "0.1923, 0.1981, 0.2179, 0.2734, 0.492", \
                        "0.3868, 0.3948, 0.4224, 0.4928, 0.7157");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0129, 0.01585, 0.0275, 0.08096, 0.364", \
                        "0.01292, 0.01589, 0.02792, 0.08102, 0.3641", \
                        "0.01427, 0.01724, 0.02869, 0.08182, 0.3642", \
                        "0.02825, 0.02959, 0.04195, 0.09115, 0.3655", \
                        "0.04312, 0.04642, 0.06281, 0.1103, 0.3698");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01649, 0.02073, 0.04083, 0.1359, 0.6043", \
                        "0.01607, 0.02018, 0.04006, 0.1353, 0.6038", \
                        "0.01564, 0.01954, 0.03905, 0.1339, 0.6029", \
                        "0.01693, 0.02042, 0.03991, 0.1348, 0.604", \
                        "0.02485, 0.02837, 0.04722, 0.1416, 0.611");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02716, 0.02369, 0.005881, -0.08739, -0.5552", \
                        "0.0266, 0.02315, 0.005222, -0.08798, -0.5558", \
                        "0.02617, 0.02272, 0.004604, -0.08846, -0.556", \
                        "0.02852, 0.02423, 0.005769, -0.08737, -0.5548", \
                        "0.03646, 0.03182, 0.01221, -0.08147, -0.5488");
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
            capacitance : 0.001517;
            rise_capacitance : 0.001519;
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
                    values("0.02486, 0.03809, 0.08293, 0.2381, 0.7827", \
                        "0.03501, 0.04786, 0.09268, 0.2484, 0.7934", \
                        "0.06515, 0.08376, 0.1303, 0.2855, 0.8309", \
                        "0.129, 0.1638, 0.2465, 0.4199, 0.9642", \
                        "0.2919, 0.3486, 0.4957, 0.8136, 1.437");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02277, 0.04082, 0.1044, 0.3286, 1.118", \
                        "0.02376, 0.04084, 0.1045, 0.3286, 1.118", \
                        "0.0405, 0.05433, 0.1076, 0.3288, 1.118", \
                        "0.07977, 0.1046, 0.1643, 0.3443, 1.119", \
                        "0.1575, 0.2005, 0.3139, 0.5448, 1.171");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01137, 0.01597, 0.03178, 0.087, 0.2813", \
                        "0.01677, 0.02329, 0.03982, 0.09502, 0.2893", \
                        "0.02012, 0.03259, 0.06186, 0.1237, 0.3176", \
                        "0.004681, 0.02769, 0.08229, 0.1951, 0.4186", \
                        "-0.09663, -0.05467, 0.04575, 0.2553, 0.6646");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.007519, 0.01328, 0.0339, 0.1067, 0.3631", \
                        "0.01265, 0.01734, 0.03498, 0.1068, 0.3631", \
                        "0.02648, 0.03463, 0.05492, 0.1128, 0.3634", \
                        "0.05799, 0.074, 0.1089, 0.1859, 0.3851", \
                        "0.1401, 0.1665, 0.2297, 0.3667, 0.6376");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.006241, 0.008781, 0.01742, 0.0473, 0.1522", \
                        "0.006037, 0.008526, 0.01718, 0.04717, 0.1521", \
                        "0.006099, 0.008479, 0.01697, 0.04688, 0.152", \
                        "0.006839, 0.009099, 0.01737, 0.04687, 0.1517", \
                        "0.01052, 0.01234, 0.01992, 0.04866, 0.1525");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0009558, -0.003289, -0.01168, -0.04142, -0.1462", \
                        "-0.001195, -0.00349, -0.01176, -0.04145, -0.1463", \
                        "-0.001286, -0.003626, -0.01191, -0.04152, -0.1463", \
                        "-0.0005353, -0.003053, -0.01172, -0.04148, -0.1463", \
                        "0.003559, 0.0005716, -0.009011, -0.04002, -0.1456");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 2.8152;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.006706;
        leakage_power () {
            when : "!A";
            value : 0.000005061;
        }
        leakage_power () {
            when : "A";
            value : 0.01341;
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
            capacitance : 0.002978;
            rise_capacitance : 0.00298;
            fall_capacitance : 0.002977;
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
                    values("0.01721, 0.02591, 0.06025, 0.1993, 0.7784", \
                        "0.0276, 0.03602, 0.0699, 0.2095, 0.789", \
                        "0.05105, 0.06682, 0.1078, 0.2465, 0.8265", \
                        "0.1038, 0.1321, 0.2092, 0.3812, 0.9598", \
                        "0.2531, 0.2968, 0.4273, 0.7485, 1.433");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01281, 0.02423, 0.07205, 0.2724, 1.112", \
                        "0.01565, 0.02516, 0.07214, 0.2724, 1.112", \
                        "0.0305, 0.04198, 0.07891, 0.2726, 1.112", \
                        "0.0595, 0.08163, 0.1368, 0.2949, 1.112", \
                        "0.1301, 0.1614, 0.2621, 0.4974, 1.166");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008719, 0.01176, 0.02376, 0.07316, 0.2797", \
                        "0.01184, 0.01735, 0.03179, 0.08118, 0.2878", \
                        "0.01088, 0.02121, 0.04858, 0.1099, 0.316", \
                        "-0.01242, 0.00666, 0.05749, 0.172, 0.417", \
                        "-0.1276, -0.0931, 0.0001194, 0.2119, 0.662");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.004667, 0.007899, 0.02337, 0.08841, 0.361", \
                        "0.009312, 0.01319, 0.02554, 0.08851, 0.361", \
                        "0.02043, 0.02718, 0.04582, 0.09731, 0.3613", \
                        "0.04852, 0.05978, 0.09321, 0.1696, 0.3833", \
                        "0.1213, 0.1427, 0.2011, 0.3379, 0.6359");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.009329, 0.0127, 0.02598, 0.0795, 0.3025", \
                        "0.009132, 0.0123, 0.02538, 0.07921, 0.3024", \
                        "0.009386, 0.0124, 0.02512, 0.0786, 0.3021", \
                        "0.01117, 0.01388, 0.0261, 0.0787, 0.3016", \
                        "0.01933, 0.02113, 0.03174, 0.08253, 0.3032");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.002807, -0.005585, -0.01808, -0.07119, -0.2941", \
                        "-0.003278, -0.006029, -0.01828, -0.07126, -0.2941", \
                        "-0.003242, -0.00624, -0.01866, -0.07145, -0.2941", \
                        "-0.001246, -0.004749, -0.01801, -0.07133, -0.2941", \
                        "0.007412, 0.003341, -0.01178, -0.06806, -0.2929");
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
            capacitance : 0.005918;
            rise_capacitance : 0.005917;
            fall_capacitance : 0.005918;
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
                    values("0.01613, 0.02165, 0.04757, 0.1707, 0.7787", \
                        "0.02636, 0.03198, 0.05722, 0.1808, 0.7893", \
                        "0.04871, 0.05966, 0.09475, 0.2178, 0.8268", \
                        "0.09975, 0.1189, 0.1845, 0.3527, 0.9601", \
                        "0.2469, 0.2762, 0.3839, 0.6959, 1.433");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01136, 0.01849, 0.05402, 0.2309, 1.112", \
                        "0.01462, 0.02013, 0.05414, 0.2309, 1.112", \
                        "0.02898, 0.03671, 0.06395, 0.2313, 1.112", \
                        "0.05769, 0.07151, 0.1201, 0.2599, 1.113", \
                        "0.1261, 0.1461, 0.2283, 0.4595, 1.166");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.008342, 0.01029, 0.0193, 0.06297, 0.2798", \
                        "0.011, 0.01484, 0.0272, 0.07099, 0.2879", \
                        "0.009272, 0.01649, 0.03993, 0.09965, 0.3161", \
                        "-0.01536, -0.00201, 0.04121, 0.1535, 0.4172", \
                        "-0.1327, -0.1091, -0.02981, 0.1771, 0.6622");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.004229, 0.006235, 0.01751, 0.07493, 0.3611", \
                        "0.008724, 0.01134, 0.02074, 0.07504, 0.3611", \
                        "0.01939, 0.024, 0.0396, 0.08624, 0.3614", \
                        "0.04692, 0.05536, 0.08249, 0.1567, 0.3834", \
                        "0.1179, 0.1323, 0.1823, 0.315, 0.636");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01767, 0.02191, 0.04203, 0.1368, 0.6052", \
                        "0.01733, 0.0213, 0.04082, 0.1361, 0.6049", \
                        "0.01787, 0.02162, 0.04046, 0.1349, 0.6042", \
                        "0.02156, 0.02474, 0.04272, 0.1354, 0.6033", \
                        "0.03819, 0.04015, 0.05482, 0.1434, 0.6064");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.00458, -0.007741, -0.02608, -0.1198, -0.5878", \
                        "-0.005326, -0.008725, -0.02661, -0.1199, -0.5878", \
                        "-0.005202, -0.008901, -0.02739, -0.1204, -0.5879", \
                        "-0.001007, -0.005578, -0.02566, -0.1202, -0.5879", \
                        "0.01643, 0.0112, -0.01203, -0.1129, -0.5854");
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
        cell_leakage_power : 0.00000002706;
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
        cell_leakage_power : 69.95;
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
