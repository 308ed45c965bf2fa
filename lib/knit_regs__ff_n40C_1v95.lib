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
            capacitance : 0.001928;
            rise_capacitance : 0.00193;
            fall_capacitance : 0.001926;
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
                    values("0.0431, 0.05658, 0.1017, 0.2569, 0.8015", \
                        "0.05064, 0.06394, 0.109, 0.2645, 0.8092", \
                        "0.06531, 0.07852, 0.1238, 0.2795, 0.8246", \
                        "0.07318, 0.08755, 0.1321, 0.2891, 0.8327", \
                        "0.01439, 0.03476, 0.08475, 0.2411, 0.7869");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02219, 0.04002, 0.1036, 0.3277, 1.117", \
                        "0.02225, 0.04011, 0.1036, 0.3277, 1.117", \
                        "0.02377, 0.0408, 0.1041, 0.328, 1.117", \
                        "0.03367, 0.04694, 0.105, 0.3293, 1.118", \
                        "0.04863, 0.06289, 0.1133, 0.3297, 1.118");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05705, 0.06463, 0.08445, 0.1416, 0.336", \
                        "0.06639, 0.07391, 0.09373, 0.1509, 0.3453", \
                        "0.1027, 0.1106, 0.1308, 0.1879, 0.3822", \
                        "0.1841, 0.1956, 0.2204, 0.2832, 0.4768", \
                        "0.3695, 0.3845, 0.419, 0.4909, 0.688");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01423, 0.0203, 0.03977, 0.109, 0.3641", \
                        "0.01428, 0.02055, 0.03991, 0.1091, 0.3641", \
                        "0.01632, 0.02214, 0.04159, 0.1102, 0.3643", \
                        "0.02954, 0.03356, 0.05155, 0.1186, 0.3662", \
                        "0.04248, 0.05032, 0.07053, 0.1311, 0.3693");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.004927, 0.005115, 0.00536, 0.00547, 0.005493", \
                        "0.004561, 0.004702, 0.004938, 0.005116, 0.005165", \
                        "0.004233, 0.004331, 0.004648, 0.004361, 0.004508", \
                        "0.0049, 0.004865, 0.005034, 0.004733, 0.006333", \
                        "0.008579, 0.008539, 0.00857, 0.008883, 0.008748");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01275, 0.01288, 0.01303, 0.01309, 0.01313", \
                        "0.01237, 0.01251, 0.01265, 0.01272, 0.01273", \
                        "0.01218, 0.01229, 0.01249, 0.0126, 0.01267", \
                        "0.01291, 0.01276, 0.013, 0.0132, 0.01319", \
                        "0.01623, 0.01619, 0.01617, 0.01642, 0.01649");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 5.6304;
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
            capacitance : 0.001947;
            rise_capacitance : 0.001947;
            fall_capacitance : 0.001947;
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
                    values("0.04481, 0.05398, 0.0889, 0.2285, 0.8078", \
                        "0.05275, 0.06187, 0.09661, 0.2364, 0.8158", \
                        "0.07286, 0.08212, 0.1167, 0.2571, 0.8368", \
                        "0.08924, 0.1015, 0.1373, 0.2772, 0.8587", \
                        "0.04673, 0.06422, 0.1099, 0.2499, 0.8297");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01594, 0.02673, 0.07387, 0.2741, 1.113", \
                        "0.01595, 0.02682, 0.07394, 0.2741, 1.113", \
                        "0.01887, 0.02859, 0.07453, 0.2744, 1.114", \
                        "0.0316, 0.04071, 0.07868, 0.2757, 1.114", \
                        "0.04647, 0.05809, 0.0926, 0.2776, 1.115");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.06963, 0.07681, 0.09655, 0.1524, 0.3599", \
                        "0.07883, 0.08597, 0.1056, 0.1615, 0.3689", \
                        "0.1163, 0.1235, 0.1431, 0.1991, 0.4065", \
                        "0.213, 0.2215, 0.2463, 0.308, 0.5168", \
                        "0.4198, 0.4319, 0.466, 0.5431, 0.7565");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.0157, 0.02047, 0.03605, 0.09634, 0.3647", \
                        "0.01572, 0.02058, 0.0364, 0.09644, 0.3647", \
                        "0.01644, 0.02124, 0.03714, 0.09741, 0.3648", \
                        "0.02961, 0.03605, 0.04933, 0.1047, 0.3669", \
                        "0.0463, 0.05244, 0.0725, 0.1278, 0.3722");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008872, 0.00916, 0.009827, 0.01038, 0.01055", \
                        "0.008639, 0.008889, 0.009464, 0.01009, 0.01033", \
                        "0.008314, 0.008451, 0.008847, 0.009981, 0.01039", \
                        "0.008626, 0.008718, 0.00887, 0.009827, 0.01087", \
                        "0.01265, 0.01253, 0.01241, 0.01264, 0.01357");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01706, 0.01729, 0.01783, 0.01814, 0.01827", \
                        "0.01668, 0.01692, 0.01738, 0.01774, 0.01783", \
                        "0.01646, 0.01661, 0.01705, 0.01743, 0.01761", \
                        "0.01719, 0.01732, 0.01744, 0.0179, 0.01829", \
                        "0.02126, 0.02087, 0.02047, 0.02074, 0.02103");
                }
            }
        }
    }

    cell ("knit_buf_4") {
        area : 8.4456;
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
            capacitance : 0.003292;
            rise_capacitance : 0.003292;
            fall_capacitance : 0.003292;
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
                    values("0.03913, 0.04501, 0.07145, 0.1951, 0.8033", \
                        "0.0471, 0.05292, 0.07914, 0.2029, 0.8113", \
                        "0.06504, 0.07106, 0.09708, 0.2213, 0.8301", \
                        "0.07792, 0.08494, 0.1133, 0.2369, 0.8466", \
                        "0.02659, 0.03846, 0.07643, 0.2015, 0.8101");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01391, 0.02066, 0.05554, 0.2323, 1.114", \
                        "0.01395, 0.02072, 0.05565, 0.2323, 1.114", \
                        "0.01722, 0.02273, 0.0563, 0.2325, 1.114", \
                        "0.02979, 0.03582, 0.06205, 0.2331, 1.114", \
                        "0.04418, 0.05117, 0.07809, 0.2364, 1.115");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.06016, 0.06481, 0.08037, 0.1303, 0.348", \
                        "0.06977, 0.0744, 0.08986, 0.1398, 0.3575", \
                        "0.1072, 0.1118, 0.1274, 0.1772, 0.3948", \
                        "0.198, 0.2035, 0.2239, 0.2805, 0.4996", \
                        "0.3968, 0.4049, 0.4324, 0.5044, 0.7277");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0138, 0.01681, 0.02857, 0.08195, 0.3645", \
                        "0.01383, 0.01685, 0.02899, 0.08208, 0.3645", \
                        "0.01538, 0.01806, 0.02938, 0.08358, 0.3648", \
                        "0.02764, 0.03334, 0.0441, 0.09315, 0.3665", \
                        "0.04438, 0.04873, 0.06399, 0.1123, 0.3702");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01655, 0.01701, 0.01831, 0.01959, 0.01996", \
                        "0.01615, 0.0165, 0.01758, 0.01899, 0.01952", \
                        "0.01567, 0.01584, 0.01647, 0.01798, 0.01901", \
                        "0.01673, 0.01645, 0.01721, 0.01862, 0.02212", \
                        "0.02468, 0.02458, 0.02432, 0.02482, 0.02662");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02976, 0.03009, 0.03117, 0.03193, 0.0322", \
                        "0.02918, 0.02949, 0.03048, 0.03132, 0.03152", \
                        "0.02877, 0.02908, 0.02984, 0.03078, 0.03126", \
                        "0.03084, 0.03053, 0.03098, 0.03179, 0.03253", \
                        "0.03897, 0.03826, 0.03727, 0.03751, 0.03835");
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
            value : 0.000002533;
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
            capacitance : 0.001601;
            rise_capacitance : 0.001602;
            fall_capacitance : 0.001599;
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
                    values("0.02397, 0.03729, 0.08221, 0.2374, 0.7821", \
                        "0.03414, 0.04704, 0.09191, 0.2476, 0.7927", \
                        "0.06355, 0.08264, 0.1295, 0.2847, 0.8302", \
                        "0.1258, 0.1615, 0.2452, 0.4191, 0.9635", \
                        "0.287, 0.3447, 0.4931, 0.8122, 1.437");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02134, 0.0394, 0.103, 0.3272, 1.117", \
                        "0.0225, 0.03948, 0.1031, 0.3272, 1.117", \
                        "0.03935, 0.05334, 0.1062, 0.3274, 1.117", \
                        "0.07765, 0.1032, 0.1632, 0.343, 1.117", \
                        "0.1536, 0.1976, 0.3119, 0.5437, 1.17");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01109, 0.01572, 0.03154, 0.08676, 0.2811", \
                        "0.01625, 0.02294, 0.03957, 0.09478, 0.2891", \
                        "0.01905, 0.03182, 0.06144, 0.1234, 0.3173", \
                        "0.002631, 0.02615, 0.08139, 0.1946, 0.4184", \
                        "-0.1004, -0.05746, 0.04402, 0.2544, 0.6642");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0071, 0.01279, 0.03344, 0.1062, 0.3626", \
                        "0.01222, 0.01698, 0.03454, 0.1063, 0.3626", \
                        "0.0257, 0.03395, 0.05461, 0.1124, 0.3629", \
                        "0.05697, 0.0731, 0.1083, 0.1854, 0.3847", \
                        "0.1375, 0.1647, 0.2286, 0.3659, 0.6372");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005171, 0.005329, 0.005537, 0.005655, 0.005713", \
                        "0.00497, 0.005067, 0.00528, 0.005528, 0.005641", \
                        "0.005037, 0.005022, 0.005064, 0.005223, 0.005483", \
                        "0.005786, 0.00565, 0.005465, 0.005204, 0.005253", \
                        "0.009519, 0.008917, 0.00802, 0.006997, 0.006008");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0002553, -0.0001816, -0.0001228, -0.00009603, -0.00008529", \
                        "-0.0005096, -0.0003952, -0.0002079, -0.0001234, -0.00009182", \
                        "-0.0005915, -0.0005354, -0.0003625, -0.0002035, -0.0001163", \
                        "0.000177, 0.00004464, -0.0001718, -0.0001701, -0.0001237", \
                        "0.004303, 0.003697, 0.002543, 0.001291, 0.0005098");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.006706;
        leakage_power () {
            when : "!A";
            value : 0.000005074;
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
            capacitance : 0.003382;
            rise_capacitance : 0.003384;
            fall_capacitance : 0.00338;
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
                    values("0.01783, 0.02657, 0.06096, 0.2, 0.7791", \
                        "0.0283, 0.0366, 0.07055, 0.2102, 0.7898", \
                        "0.05218, 0.06768, 0.1084, 0.2472, 0.8272", \
                        "0.1055, 0.1335, 0.2101, 0.3818, 0.9605", \
                        "0.2556, 0.2989, 0.4288, 0.7494, 1.434");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01333, 0.02475, 0.07259, 0.2729, 1.112", \
                        "0.016, 0.02559, 0.07266, 0.273, 1.112", \
                        "0.03093, 0.04247, 0.07932, 0.2732, 1.112", \
                        "0.0604, 0.08223, 0.1373, 0.2954, 1.113", \
                        "0.1316, 0.1628, 0.2631, 0.4979, 1.166");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008974, 0.01202, 0.02403, 0.07343, 0.28", \
                        "0.01226, 0.01771, 0.03205, 0.08146, 0.288", \
                        "0.01155, 0.02176, 0.04894, 0.1101, 0.3163", \
                        "-0.01117, 0.00758, 0.05806, 0.1724, 0.4173", \
                        "-0.1255, -0.09157, 0.001057, 0.2124, 0.6624");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.004797, 0.008072, 0.02355, 0.08859, 0.3612", \
                        "0.009493, 0.01327, 0.0257, 0.08868, 0.3612", \
                        "0.02074, 0.02741, 0.04594, 0.09746, 0.3615", \
                        "0.04914, 0.06065, 0.09346, 0.1697, 0.3834", \
                        "0.1225, 0.1435, 0.2016, 0.3381, 0.636");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.009255, 0.009599, 0.01021, 0.01053, 0.01068", \
                        "0.009041, 0.009187, 0.009571, 0.01024, 0.01053", \
                        "0.009282, 0.009266, 0.009295, 0.009589, 0.01021", \
                        "0.01103, 0.01074, 0.01026, 0.009671, 0.009732", \
                        "0.01914, 0.01795, 0.01589, 0.01349, 0.01123");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.002345, -0.002086, -0.001873, -0.001783, -0.001754", \
                        "-0.002842, -0.002555, -0.002095, -0.00185, -0.00177", \
                        "-0.002824, -0.002786, -0.002489, -0.002052, -0.001818", \
                        "-0.0008729, -0.00132, -0.001858, -0.001956, -0.001838", \
                        "0.007758, 0.006739, 0.004346, 0.001288, -0.0005806");
                }
            }
        }
    }

    cell ("knit_inv_4") {
        area : 5.6304;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.01341;
        leakage_power () {
            when : "!A";
            value : 0.00001001;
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
            capacitance : 0.006394;
            rise_capacitance : 0.006395;
            fall_capacitance : 0.006392;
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
                    values("0.01663, 0.02218, 0.04817, 0.1713, 0.7794", \
                        "0.02695, 0.03246, 0.05775, 0.1814, 0.79", \
                        "0.0496, 0.06043, 0.09528, 0.2183, 0.8274", \
                        "0.1011, 0.12, 0.1853, 0.3532, 0.9607", \
                        "0.2488, 0.2779, 0.3851, 0.6966, 1.434");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01175, 0.0189, 0.0544, 0.2313, 1.112", \
                        "0.01488, 0.02037, 0.05449, 0.2313, 1.112", \
                        "0.02949, 0.03696, 0.06422, 0.2316, 1.113", \
                        "0.05813, 0.0721, 0.1205, 0.2602, 1.113", \
                        "0.1272, 0.1472, 0.2291, 0.4599, 1.166");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.008559, 0.0105, 0.01954, 0.06321, 0.2801", \
                        "0.01135, 0.01515, 0.02743, 0.07123, 0.2881", \
                        "0.00985, 0.01696, 0.04026, 0.09989, 0.3164", \
                        "-0.01442, -0.001283, 0.0417, 0.1538, 0.4174", \
                        "-0.1311, -0.1078, -0.029, 0.1775, 0.6625");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.004339, 0.006295, 0.01763, 0.07506, 0.3613", \
                        "0.008809, 0.01141, 0.02079, 0.07517, 0.3613", \
                        "0.01972, 0.02414, 0.03972, 0.08634, 0.3615", \
                        "0.04732, 0.05554, 0.08274, 0.1569, 0.3835", \
                        "0.1189, 0.1329, 0.1828, 0.3152, 0.6361");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01806, 0.01854, 0.01985, 0.02071, 0.02105", \
                        "0.01769, 0.01789, 0.01858, 0.02002, 0.02076", \
                        "0.01822, 0.01818, 0.01818, 0.0187, 0.02009", \
                        "0.02186, 0.02128, 0.02042, 0.01919, 0.01913", \
                        "0.03841, 0.03662, 0.03249, 0.0272, 0.02212");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.004356, -0.003745, -0.003212, -0.002966, -0.002895", \
                        "-0.005184, -0.004778, -0.003785, -0.003125, -0.002927", \
                        "-0.005089, -0.005008, -0.004595, -0.003607, -0.003023", \
                        "-0.0009676, -0.001721, -0.002909, -0.003418, -0.003067", \
                        "0.01644, 0.015, 0.01068, 0.003812, -0.0005623");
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
        cell_leakage_power : 0.00000001945;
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
        cell_leakage_power : 0.00000003214;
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
        cell_leakage_power : 0.0000001082;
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
