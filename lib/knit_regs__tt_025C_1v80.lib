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
            value : 0.002612;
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
            capacitance : 0.001676;
            rise_capacitance : 0.001678;
            fall_capacitance : 0.001674;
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
                    values("0.06649, 0.085, 0.1468, 0.3592, 1.104", \
                        "0.0754, 0.09378, 0.1557, 0.3683, 1.114", \
                        "0.1017, 0.12, 0.182, 0.395, 1.141", \
                        "0.1427, 0.1613, 0.2226, 0.4376, 1.182", \
                        "0.1652, 0.1883, 0.2517, 0.4648, 1.212");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0359, 0.05989, 0.1454, 0.4471, 1.51", \
                        "0.03592, 0.05994, 0.1454, 0.447, 1.51", \
                        "0.03697, 0.06038, 0.1455, 0.4472, 1.51", \
                        "0.04558, 0.06445, 0.1471, 0.4483, 1.51", \
                        "0.0627, 0.0799, 0.1518, 0.4494, 1.511");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.08617, 0.09643, 0.1244, 0.2072, 0.4903", \
                        "0.09589, 0.1061, 0.134, 0.2168, 0.5", \
                        "0.1356, 0.1458, 0.1739, 0.2569, 0.54", \
                        "0.2456, 0.2586, 0.2905, 0.3769, 0.6598", \
                        "0.4721, 0.4908, 0.5342, 0.6302, 0.9152");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02212, 0.03073, 0.05901, 0.1606, 0.5321", \
                        "0.02216, 0.03095, 0.05923, 0.1606, 0.5321", \
                        "0.02275, 0.03117, 0.06012, 0.1612, 0.5322", \
                        "0.03642, 0.04303, 0.06805, 0.166, 0.5332", \
                        "0.0542, 0.06458, 0.09091, 0.1811, 0.5373");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.005301, 0.005463, 0.005669, 0.005768, 0.005794", \
                        "0.005098, 0.005242, 0.005433, 0.00557, 0.005607", \
                        "0.004738, 0.004847, 0.004985, 0.005535, 0.005636", \
                        "0.004676, 0.004775, 0.004936, 0.005204, 0.005186", \
                        "0.005671, 0.005687, 0.005773, 0.006042, 0.006021");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0113, 0.01141, 0.01155, 0.01162, 0.01166", \
                        "0.01101, 0.01114, 0.01128, 0.01135, 0.01136", \
                        "0.01076, 0.01087, 0.01101, 0.01112, 0.01116", \
                        "0.01077, 0.01078, 0.01101, 0.01117, 0.01141", \
                        "0.01174, 0.01173, 0.01183, 0.01204, 0.01218");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 4.692;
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
            capacitance : 0.001746;
            rise_capacitance : 0.001746;
            fall_capacitance : 0.001746;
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
                    values("0.06496, 0.07765, 0.1254, 0.3161, 1.109", \
                        "0.07415, 0.0868, 0.1344, 0.3252, 1.118", \
                        "0.1045, 0.1171, 0.1643, 0.3557, 1.149", \
                        "0.1576, 0.1717, 0.22, 0.4114, 1.206", \
                        "0.2003, 0.2216, 0.2779, 0.4687, 1.262");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02297, 0.03754, 0.1008, 0.3703, 1.5", \
                        "0.023, 0.03759, 0.1009, 0.3703, 1.5", \
                        "0.0243, 0.03852, 0.1009, 0.3705, 1.5", \
                        "0.03607, 0.04755, 0.1039, 0.3716, 1.5", \
                        "0.05646, 0.06862, 0.1156, 0.3728, 1.501");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.1007, 0.1106, 0.1382, 0.2181, 0.5199", \
                        "0.1106, 0.1204, 0.1479, 0.2278, 0.5297", \
                        "0.15, 0.1598, 0.1874, 0.2675, 0.5692", \
                        "0.2737, 0.2848, 0.3164, 0.3996, 0.7017", \
                        "0.5313, 0.5489, 0.5942, 0.6941, 1.001");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02166, 0.02811, 0.05051, 0.1387, 0.5305", \
                        "0.02167, 0.02818, 0.05069, 0.1388, 0.5305", \
                        "0.02196, 0.02857, 0.05104, 0.1394, 0.5307", \
                        "0.03259, 0.04092, 0.06037, 0.1444, 0.5311", \
                        "0.05478, 0.0643, 0.08859, 0.1651, 0.5357");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.008331, 0.008581, 0.009105, 0.009473, 0.009578", \
                        "0.008199, 0.008429, 0.008912, 0.009325, 0.009443", \
                        "0.00785, 0.008016, 0.008347, 0.008721, 0.008951", \
                        "0.007685, 0.007863, 0.008067, 0.008485, 0.008208", \
                        "0.008678, 0.008744, 0.008817, 0.009099, 0.009797");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01406, 0.01429, 0.01475, 0.01501, 0.01511", \
                        "0.01381, 0.01404, 0.01447, 0.01476, 0.01482", \
                        "0.01356, 0.01374, 0.01417, 0.01444, 0.01455", \
                        "0.01354, 0.01374, 0.01394, 0.01443, 0.01472", \
                        "0.01462, 0.0146, 0.01464, 0.01503, 0.01534");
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
            capacitance : 0.003154;
            rise_capacitance : 0.003154;
            fall_capacitance : 0.003154;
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
                    values("0.05311, 0.06122, 0.09726, 0.2659, 1.098", \
                        "0.06228, 0.07034, 0.1062, 0.275, 1.107", \
                        "0.0902, 0.09835, 0.1339, 0.303, 1.135", \
                        "0.1338, 0.1433, 0.1803, 0.3492, 1.182", \
                        "0.1577, 0.1725, 0.2189, 0.3879, 1.221");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01829, 0.02742, 0.07437, 0.3123, 1.498", \
                        "0.01832, 0.02743, 0.07439, 0.3123, 1.498", \
                        "0.02027, 0.02892, 0.07466, 0.3123, 1.498", \
                        "0.03225, 0.04036, 0.07915, 0.3132, 1.498", \
                        "0.04861, 0.05697, 0.09241, 0.3149, 1.499");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.08181, 0.08815, 0.1093, 0.1797, 0.4963", \
                        "0.0918, 0.09811, 0.1192, 0.1896, 0.5061", \
                        "0.1316, 0.1379, 0.159, 0.2297, 0.5462", \
                        "0.245, 0.2539, 0.2789, 0.3541, 0.671", \
                        "0.4801, 0.4918, 0.5295, 0.6213, 0.9423");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.017, 0.02107, 0.03787, 0.1162, 0.5292", \
                        "0.01701, 0.0211, 0.03814, 0.1163, 0.5292", \
                        "0.01761, 0.02149, 0.03843, 0.1169, 0.5293", \
                        "0.0314, 0.03328, 0.0491, 0.1231, 0.5305", \
                        "0.05029, 0.05483, 0.07519, 0.1416, 0.5336");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01324, 0.01364, 0.01464, 0.01543, 0.01561", \
                        "0.01296, 0.0133, 0.01421, 0.01512, 0.01535", \
                        "0.01232, 0.01252, 0.01322, 0.01453, 0.01509", \
                        "0.01238, 0.01228, 0.01289, 0.0135, 0.01325", \
                        "0.01439, 0.01453, 0.01455, 0.01508, 0.01585");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02368, 0.02402, 0.02495, 0.02551, 0.0257", \
                        "0.02322, 0.02357, 0.02446, 0.02504, 0.02516", \
                        "0.02279, 0.02305, 0.02381, 0.02445, 0.02473", \
                        "0.02307, 0.02286, 0.02358, 0.02444, 0.0253", \
                        "0.02537, 0.02519, 0.02522, 0.02588, 0.02661");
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
            capacitance : 0.001561;
            rise_capacitance : 0.001562;
            fall_capacitance : 0.001559;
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
                    values("0.03417, 0.05218, 0.1132, 0.3252, 1.07", \
                        "0.04438, 0.0622, 0.1237, 0.3364, 1.082", \
                        "0.08134, 0.1024, 0.1631, 0.3759, 1.122", \
                        "0.1611, 0.204, 0.3003, 0.5186, 1.264", \
                        "0.3346, 0.4168, 0.6113, 0.9893, 1.768");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03122, 0.05551, 0.1412, 0.4428, 1.505", \
                        "0.03123, 0.05554, 0.1412, 0.4428, 1.505", \
                        "0.04595, 0.06315, 0.1414, 0.4429, 1.505", \
                        "0.09596, 0.1227, 0.1861, 0.446, 1.506", \
                        "0.1924, 0.2499, 0.3761, 0.6204, 1.517");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.0159, 0.02259, 0.04557, 0.126, 0.4089", \
                        "0.02441, 0.03179, 0.05486, 0.1353, 0.4183", \
                        "0.0382, 0.05301, 0.08682, 0.1684, 0.4513", \
                        "0.04783, 0.07735, 0.1446, 0.2773, 0.568", \
                        "0.008109, 0.06635, 0.2003, 0.4629, 0.9462");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.01098, 0.01946, 0.04949, 0.1554, 0.5284", \
                        "0.0142, 0.02116, 0.04967, 0.1554, 0.5284", \
                        "0.03007, 0.03921, 0.06266, 0.1563, 0.5286", \
                        "0.06818, 0.08489, 0.125, 0.2112, 0.5319", \
                        "0.1553, 0.1899, 0.2675, 0.4226, 0.7266");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.004706, 0.004812, 0.004931, 0.00499, 0.005024", \
                        "0.004487, 0.004592, 0.004771, 0.004925, 0.004979", \
                        "0.004405, 0.004438, 0.004538, 0.004712, 0.004887", \
                        "0.00458, 0.004561, 0.004512, 0.004523, 0.004698", \
                        "0.005667, 0.005492, 0.005212, 0.004891, 0.004727");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.00005695, 0.0001104, 0.0001467, 0.0001628, 0.0001693", \
                        "-0.000138, -0.00002339, 0.00007922, 0.0001404, 0.0001612", \
                        "-0.0003217, -0.0002274, -0.00006182, 0.00008935, 0.0001427", \
                        "-0.0002099, -0.0002115, -0.0001776, -0.00002504, 0.00009492", \
                        "0.0009803, 0.0007722, 0.0004381, 0.000178, 0.0001317");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 3.7536;
        cell_footprint : "knit_inv";
        cell_leakage_power : 137.5;
        leakage_power () {
            when : "!A";
            value : 269.2;
        }
        leakage_power () {
            when : "A";
            value : 5.793;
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
            capacitance : 0.00312;
            rise_capacitance : 0.003119;
            fall_capacitance : 0.003121;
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
                    values("0.02617, 0.03805, 0.08462, 0.2744, 1.067", \
                        "0.03673, 0.04816, 0.09481, 0.2855, 1.078", \
                        "0.06963, 0.08637, 0.1345, 0.3249, 1.118", \
                        "0.1372, 0.1715, 0.2609, 0.4679, 1.261", \
                        "0.2908, 0.3537, 0.5309, 0.9172, 1.764");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02112, 0.03649, 0.1009, 0.3705, 1.5", \
                        "0.02147, 0.03653, 0.1009, 0.3705, 1.5", \
                        "0.03849, 0.04937, 0.1028, 0.3707, 1.5", \
                        "0.07983, 0.1026, 0.1591, 0.3783, 1.5", \
                        "0.1621, 0.207, 0.3259, 0.5723, 1.513");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01308, 0.01744, 0.03485, 0.1068, 0.4076", \
                        "0.02046, 0.02627, 0.0441, 0.1161, 0.4169", \
                        "0.03026, 0.04195, 0.07295, 0.1492, 0.4499", \
                        "0.03213, 0.0553, 0.1172, 0.2518, 0.5666", \
                        "-0.02324, 0.02259, 0.1454, 0.4125, 0.9445");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.007441, 0.01278, 0.03534, 0.13, 0.5266", \
                        "0.01148, 0.0155, 0.03574, 0.1301, 0.5266", \
                        "0.02492, 0.03232, 0.05258, 0.1324, 0.5268", \
                        "0.05918, 0.07167, 0.1084, 0.1944, 0.53", \
                        "0.1358, 0.164, 0.2358, 0.3926, 0.7254");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.007826, 0.008034, 0.00818, 0.007356, 0.003339", \
                        "0.00747, 0.007586, 0.007719, 0.007181, 0.003226", \
                        "0.007306, 0.007288, 0.007254, 0.006637, 0.002959", \
                        "0.007471, 0.007338, 0.007041, 0.006043, 0.002301", \
                        "0.008882, 0.008487, 0.00764, 0.005931, 0.001393");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.0007656, -0.0005961, -0.0004697, -0.0004415, -0.0005127", \
                        "-0.001179, -0.0009644, -0.0006569, -0.0004953, -0.0005287", \
                        "-0.001476, -0.001351, -0.0009873, -0.000615, -0.0005666", \
                        "-0.001087, -0.001215, -0.001172, -0.0008806, -0.0006709", \
                        "0.001448, 0.001072, 0.0003157, -0.0003983, -0.0006232");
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
            capacitance : 0.005904;
            rise_capacitance : 0.005907;
            fall_capacitance : 0.0059;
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
                    values("0.022, 0.02966, 0.0649, 0.2328, 1.065", \
                        "0.03286, 0.04004, 0.07497, 0.2438, 1.076", \
                        "0.06254, 0.07505, 0.1149, 0.2832, 1.116", \
                        "0.1228, 0.1483, 0.2286, 0.4263, 1.259", \
                        "0.2657, 0.311, 0.4658, 0.8523, 1.762");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01599, 0.02561, 0.0734, 0.3114, 1.497", \
                        "0.01703, 0.02563, 0.0735, 0.3115, 1.497", \
                        "0.03353, 0.04206, 0.07804, 0.3115, 1.497", \
                        "0.07128, 0.08802, 0.138, 0.324, 1.498", \
                        "0.144, 0.1764, 0.2833, 0.5294, 1.51");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01144, 0.01427, 0.02736, 0.0909, 0.4067", \
                        "0.01783, 0.0222, 0.03659, 0.1003, 0.4161", \
                        "0.02507, 0.03382, 0.06152, 0.1333, 0.4491", \
                        "0.02153, 0.03902, 0.09453, 0.2285, 0.5658", \
                        "-0.04306, -0.009115, 0.1004, 0.367, 0.9434");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.005612, 0.008923, 0.0257, 0.1092, 0.5256", \
                        "0.00986, 0.0129, 0.02683, 0.1093, 0.5256", \
                        "0.02214, 0.0275, 0.04491, 0.113, 0.5258", \
                        "0.05218, 0.06316, 0.09546, 0.1784, 0.529", \
                        "0.1251, 0.1458, 0.2099, 0.3654, 0.7248");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01491, 0.01535, 0.01628, 0.01671, 0.01689", \
                        "0.01437, 0.01462, 0.01535, 0.01635, 0.01672", \
                        "0.0143, 0.01435, 0.01465, 0.01538, 0.01634", \
                        "0.01524, 0.01521, 0.01499, 0.01487, 0.01558", \
                        "0.02032, 0.01973, 0.01843, 0.01677, 0.0157");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.002573, -0.002221, -0.001816, -0.00167, -0.001629", \
                        "-0.003413, -0.003027, -0.002296, -0.001793, -0.001658", \
                        "-0.00389, -0.003672, -0.003027, -0.002055, -0.001724", \
                        "-0.003003, -0.003022, -0.003181, -0.002579, -0.001919", \
                        "0.002515, 0.001934, 0.0003744, -0.001369, -0.001773");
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
        cell_leakage_power : 517.6;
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
        cell_leakage_power : 848.1;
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
