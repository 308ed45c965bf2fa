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
        area : 3.7536;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.005686;
        leakage_power () {
            when : "!A";
            value : 0.006411;
        }
        leakage_power () {
            when : "A";
            value : 0.00496;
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
            capacitance : 0.001611;
            rise_capacitance : 0.001612;
            fall_capacitance : 0.001609;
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
                    values("0.09866, 0.1264, 0.2187, 0.5373, 1.657", \
                        "0.109, 0.1367, 0.2291, 0.5478, 1.667", \
                        "0.1455, 0.1728, 0.2653, 0.5841, 1.704", \
                        "0.2327, 0.2607, 0.3534, 0.6736, 1.795", \
                        "0.3822, 0.4148, 0.5091, 0.8297, 1.951");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.04807, 0.08342, 0.2098, 0.6563, 2.229", \
                        "0.04809, 0.08346, 0.2098, 0.6563, 2.229", \
                        "0.04831, 0.08357, 0.2099, 0.6564, 2.229", \
                        "0.05605, 0.08764, 0.2113, 0.6568, 2.229", \
                        "0.0745, 0.1021, 0.2159, 0.6591, 2.23");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.13, 0.1466, 0.1914, 0.3277, 0.7985", \
                        "0.14, 0.1565, 0.2014, 0.3376, 0.8085", \
                        "0.1805, 0.1971, 0.242, 0.3782, 0.8491", \
                        "0.3176, 0.3359, 0.383, 0.5204, 0.9912", \
                        "0.6121, 0.6386, 0.6985, 0.8453, 1.319");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.03201, 0.04623, 0.09361, 0.2662, 0.8929", \
                        "0.03204, 0.04637, 0.09371, 0.2662, 0.8929", \
                        "0.03244, 0.04659, 0.09409, 0.2663, 0.893", \
                        "0.04123, 0.05299, 0.09806, 0.2686, 0.8934", \
                        "0.06625, 0.08058, 0.1216, 0.2801, 0.8966");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.004426, 0.006157, 0.01197, 0.03205, 0.1026", \
                        "0.004319, 0.006042, 0.01186, 0.03195, 0.1025", \
                        "0.004055, 0.005759, 0.01158, 0.03167, 0.1023", \
                        "0.003858, 0.005532, 0.01134, 0.0315, 0.1023", \
                        "0.003938, 0.005601, 0.01138, 0.03154, 0.1023");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.007773, 0.006259, 0.0006798, -0.01931, -0.08986", \
                        "0.007608, 0.006107, 0.0005324, -0.01946, -0.09004", \
                        "0.007412, 0.005893, 0.0003177, -0.01969, -0.09024", \
                        "0.007244, 0.005702, 0.0001635, -0.01973, -0.09025", \
                        "0.00733, 0.005782, 0.0002119, -0.01967, -0.09016");
                }
            }
        }
    }

    cell ("knit_buf_2") {
        area : 3.7536;
        cell_footprint : "knit_buf";
        cell_leakage_power : 0.004693;
        leakage_power () {
            when : "!A";
            value : 0.004922;
        }
        leakage_power () {
            when : "A";
            value : 0.004464;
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
            capacitance : 0.001571;
            rise_capacitance : 0.001571;
            fall_capacitance : 0.001571;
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
                    values("0.09769, 0.117, 0.1885, 0.4745, 1.665", \
                        "0.1083, 0.1275, 0.199, 0.485, 1.675", \
                        "0.1459, 0.1648, 0.236, 0.5224, 1.713", \
                        "0.2447, 0.2652, 0.3369, 0.6239, 1.815", \
                        "0.4183, 0.4458, 0.5239, 0.8107, 2.003");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03426, 0.05593, 0.1497, 0.5485, 2.22", \
                        "0.03428, 0.05594, 0.1497, 0.5485, 2.22", \
                        "0.03468, 0.05619, 0.1498, 0.5486, 2.22", \
                        "0.04508, 0.0632, 0.1521, 0.5488, 2.22", \
                        "0.06901, 0.08554, 0.1627, 0.5515, 2.221");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.1476, 0.1623, 0.204, 0.3318, 0.8331", \
                        "0.1579, 0.1726, 0.2143, 0.3421, 0.8434", \
                        "0.1984, 0.2131, 0.2547, 0.3824, 0.8836", \
                        "0.3425, 0.3582, 0.4008, 0.5295, 1.03", \
                        "0.6724, 0.6959, 0.7543, 0.8974, 1.401");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.03153, 0.04162, 0.0783, 0.2288, 0.8923", \
                        "0.03155, 0.04168, 0.07841, 0.2288, 0.8923", \
                        "0.03189, 0.04184, 0.07881, 0.2291, 0.8924", \
                        "0.03782, 0.0473, 0.0818, 0.231, 0.893", \
                        "0.06866, 0.07966, 0.1124, 0.2481, 0.8955");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006814, 0.009066, 0.01798, 0.05401, 0.2041", \
                        "0.006738, 0.008978, 0.0179, 0.05395, 0.2041", \
                        "0.006518, 0.008716, 0.01759, 0.05369, 0.2039", \
                        "0.006267, 0.008389, 0.01717, 0.05332, 0.204", \
                        "0.006335, 0.008408, 0.01712, 0.05325, 0.2036");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.009559, 0.007724, -0.0004554, -0.03609, -0.1861", \
                        "0.009428, 0.007598, -0.0006023, -0.03621, -0.1862", \
                        "0.009233, 0.007382, -0.0008169, -0.03643, -0.1864", \
                        "0.00903, 0.007098, -0.001115, -0.03663, -0.1866", \
                        "0.009167, 0.007145, -0.00119, -0.03665, -0.1865");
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
            value : 0.00857;
        }
        leakage_power () {
            when : "A";
            value : 0.006835;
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
            capacitance : 0.002925;
            rise_capacitance : 0.002925;
            fall_capacitance : 0.002925;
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
                    values("0.08737, 0.09965, 0.1537, 0.4066, 1.656", \
                        "0.09792, 0.1102, 0.1641, 0.4172, 1.667", \
                        "0.1354, 0.1474, 0.2009, 0.4541, 1.704", \
                        "0.2283, 0.2418, 0.2962, 0.5503, 1.802", \
                        "0.3875, 0.4064, 0.469, 0.7229, 1.975");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.03029, 0.04381, 0.1131, 0.4651, 2.22", \
                        "0.0303, 0.04381, 0.1132, 0.4651, 2.22", \
                        "0.03089, 0.04415, 0.1133, 0.4653, 2.22", \
                        "0.04099, 0.05221, 0.1161, 0.4656, 2.22", \
                        "0.06421, 0.0749, 0.1293, 0.4683, 2.221");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.1315, 0.141, 0.1739, 0.2882, 0.8144", \
                        "0.1419, 0.1514, 0.1842, 0.2985, 0.8247", \
                        "0.1827, 0.1921, 0.2249, 0.3391, 0.8653", \
                        "0.3235, 0.3343, 0.3688, 0.4845, 1.01", \
                        "0.6355, 0.6515, 0.7009, 0.8328, 1.362");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02753, 0.03394, 0.06166, 0.1945, 0.8916", \
                        "0.02756, 0.03396, 0.06186, 0.1945, 0.8916", \
                        "0.02786, 0.03426, 0.06205, 0.1949, 0.8917", \
                        "0.03803, 0.04022, 0.06712, 0.1961, 0.8921", \
                        "0.06406, 0.07171, 0.09721, 0.2136, 0.895");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01192, 0.01476, 0.02817, 0.09189, 0.4071", \
                        "0.01176, 0.01459, 0.02798, 0.09175, 0.407", \
                        "0.0113, 0.01406, 0.02732, 0.09114, 0.4065", \
                        "0.01085, 0.01356, 0.02662, 0.0907, 0.407", \
                        "0.01104, 0.01371, 0.02662, 0.09047, 0.4063");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01818, 0.01592, 0.003959, -0.05885, -0.3738", \
                        "0.01792, 0.01567, 0.003667, -0.0591, -0.3741", \
                        "0.0176, 0.01528, 0.003233, -0.05952, -0.3745", \
                        "0.01721, 0.01482, 0.002682, -0.05982, -0.3747", \
                        "0.01745, 0.01503, 0.002613, -0.05991, -0.3745");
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
            capacitance : 0.001435;
            rise_capacitance : 0.001437;
            fall_capacitance : 0.001434;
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
                    values("0.05301, 0.07945, 0.1704, 0.4885, 1.608", \
                        "0.06322, 0.08996, 0.1817, 0.5004, 1.62", \
                        "0.1048, 0.1311, 0.2228, 0.5421, 1.662", \
                        "0.2122, 0.2612, 0.3721, 0.6909, 1.812", \
                        "0.4265, 0.5344, 0.7734, 1.218, 2.338");
                }
                rise_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.05043, 0.08639, 0.2131, 0.6596, 2.232", \
                        "0.05043, 0.08642, 0.2132, 0.6596, 2.232", \
                        "0.05684, 0.08791, 0.2132, 0.6597, 2.232", \
                        "0.1178, 0.1464, 0.2354, 0.6602, 2.232", \
                        "0.2623, 0.3225, 0.4534, 0.7626, 2.232");
                }
                cell_fall (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02549, 0.03649, 0.07461, 0.2083, 0.679", \
                        "0.03593, 0.04708, 0.08537, 0.2192, 0.6899", \
                        "0.06573, 0.08262, 0.1236, 0.2573, 0.7281", \
                        "0.1182, 0.1539, 0.2343, 0.3928, 0.8628", \
                        "0.1889, 0.2662, 0.4376, 0.7592, 1.339");
                }
                fall_transition (del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.02005, 0.03437, 0.08496, 0.2632, 0.8912", \
                        "0.02046, 0.03447, 0.08498, 0.2633, 0.8912", \
                        "0.03689, 0.04747, 0.08861, 0.2634, 0.8913", \
                        "0.08448, 0.1041, 0.1505, 0.2846, 0.8918", \
                        "0.2028, 0.2421, 0.3295, 0.5086, 0.9661");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("0.004584, 0.006239, 0.01197, 0.03203, 0.1026", \
                        "0.004432, 0.006123, 0.01191, 0.03201, 0.1026", \
                        "0.004307, 0.005971, 0.01176, 0.03191, 0.1026", \
                        "0.004289, 0.00592, 0.01164, 0.03176, 0.1025", \
                        "0.004501, 0.006081, 0.01172, 0.03173, 0.1024");
                }
                fall_power (power_del_5x5_0p5_77) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.001761, 0.006205, 0.02186, 0.077");
                    values("-0.0003539, -0.001942, -0.007613, -0.02764, -0.09822", \
                        "-0.0004627, -0.002018, -0.007645, -0.02766, -0.09823", \
                        "-0.0006242, -0.002163, -0.007732, -0.02769, -0.09824", \
                        "-0.00072, -0.002291, -0.007873, -0.02777, -0.09827", \
                        "-0.0004976, -0.002151, -0.007873, -0.02786, -0.09833");
                }
            }
        }
    }

    cell ("knit_inv_2") {
        area : 2.8152;
        cell_footprint : "knit_inv";
        cell_leakage_power : 0.002414;
        leakage_power () {
            when : "!A";
            value : 0.001501;
        }
        leakage_power () {
            when : "A";
            value : 0.003326;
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
            capacitance : 0.002815;
            rise_capacitance : 0.002815;
            fall_capacitance : 0.002815;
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
                    values("0.03491, 0.05261, 0.1218, 0.4064, 1.596", \
                        "0.04525, 0.06277, 0.1327, 0.4182, 1.609", \
                        "0.08393, 0.1043, 0.1737, 0.4598, 1.651", \
                        "0.1662, 0.211, 0.3196, 0.6087, 1.8", \
                        "0.3274, 0.4241, 0.6614, 1.127, 2.327");
                }
                rise_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.02718, 0.04994, 0.1452, 0.5443, 2.216", \
                        "0.0272, 0.04995, 0.1452, 0.5443, 2.216", \
                        "0.04087, 0.05657, 0.1454, 0.5443, 2.216", \
                        "0.09218, 0.1177, 0.1843, 0.5448, 2.216", \
                        "0.2058, 0.2621, 0.3921, 0.678, 2.216");
                }
                cell_fall (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01815, 0.0254, 0.05426, 0.1738, 0.6742", \
                        "0.02833, 0.03582, 0.06495, 0.1847, 0.6851", \
                        "0.05038, 0.06543, 0.1032, 0.2229, 0.7233", \
                        "0.08533, 0.1175, 0.1963, 0.3585, 0.858", \
                        "0.1171, 0.1872, 0.3573, 0.6934, 1.334");
                }
                fall_transition (del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.01071, 0.01979, 0.05781, 0.2172, 0.8848", \
                        "0.01248, 0.0203, 0.05785, 0.2172, 0.8848", \
                        "0.02783, 0.03677, 0.06493, 0.2175, 0.8849", \
                        "0.06775, 0.0842, 0.1279, 0.2459, 0.8851", \
                        "0.1656, 0.2025, 0.2883, 0.47, 0.9609");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("0.006692, 0.00892, 0.01766, 0.05353, 0.2036", \
                        "0.006412, 0.008631, 0.01745, 0.05348, 0.2036", \
                        "0.006239, 0.008372, 0.01716, 0.05325, 0.2035", \
                        "0.006273, 0.008348, 0.01694, 0.05297, 0.2033", \
                        "0.006819, 0.008775, 0.01719, 0.05293, 0.2032");
                }
                fall_power (power_del_5x5_0p5_154) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002095, 0.008775, 0.03676, 0.154");
                    values("-0.001489, -0.003412, -0.01188, -0.04767, -0.1977", \
                        "-0.001792, -0.003636, -0.01197, -0.0477, -0.1977", \
                        "-0.002088, -0.003967, -0.0122, -0.04778, -0.1978", \
                        "-0.00213, -0.004146, -0.0125, -0.04797, -0.1978", \
                        "-0.001563, -0.003705, -0.01239, -0.04815, -0.1979");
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
            capacitance : 0.005595;
            rise_capacitance : 0.005595;
            fall_capacitance : 0.005595;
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
                    values("0.0328, 0.04416, 0.09627, 0.3478, 1.597", \
                        "0.04322, 0.0543, 0.1069, 0.3595, 1.609", \
                        "0.081, 0.09529, 0.1478, 0.4009, 1.652", \
                        "0.1596, 0.1912, 0.2863, 0.5499, 1.801", \
                        "0.3134, 0.3808, 0.5889, 1.055, 2.327");
                }
                rise_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.02448, 0.03869, 0.1094, 0.4617, 2.217", \
                        "0.02449, 0.03869, 0.1095, 0.4617, 2.217", \
                        "0.03913, 0.04809, 0.1097, 0.4618, 2.217", \
                        "0.08859, 0.1058, 0.1613, 0.4624, 2.217", \
                        "0.1968, 0.2371, 0.3525, 0.6221, 2.217");
                }
                cell_fall (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.0173, 0.02193, 0.04356, 0.1492, 0.6745", \
                        "0.02732, 0.03226, 0.05418, 0.16, 0.6854", \
                        "0.04825, 0.05871, 0.09149, 0.1982, 0.7236", \
                        "0.08063, 0.103, 0.1721, 0.3326, 0.8583", \
                        "0.1067, 0.1559, 0.3054, 0.6412, 1.334");
                }
                fall_transition (del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.009628, 0.01532, 0.04352, 0.1842, 0.8851", \
                        "0.01166, 0.01623, 0.04364, 0.1842, 0.8851", \
                        "0.02643, 0.0326, 0.05386, 0.1845, 0.8852", \
                        "0.06489, 0.0773, 0.1144, 0.2189, 0.8854", \
                        "0.1598, 0.1862, 0.2619, 0.4404, 0.9612");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("0.01275, 0.0156, 0.02878, 0.09217, 0.4074", \
                        "0.0122, 0.01501, 0.0283, 0.09205, 0.4073", \
                        "0.01188, 0.01455, 0.02767, 0.09154, 0.4071", \
                        "0.01198, 0.01456, 0.02734, 0.091, 0.4067", \
                        "0.0131, 0.01551, 0.02792, 0.09095, 0.4064");
                }
                fall_power (power_del_5x5_0p5_308) {
                    index_1("0.01, 0.035, 0.1225, 0.4287, 1.5");
                    index_2("0.0005, 0.002491, 0.01241, 0.06182, 0.308");
                    values("-0.002135, -0.004466, -0.01693, -0.0801, -0.3952", \
                        "-0.002756, -0.004987, -0.01717, -0.08016, -0.3952", \
                        "-0.003336, -0.005663, -0.01772, -0.08036, -0.3953", \
                        "-0.003401, -0.005893, -0.01831, -0.08079, -0.3954", \
                        "-0.002193, -0.004897, -0.01789, -0.08111, -0.3956");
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
        cell_leakage_power : 0.00000003331;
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
        cell_leakage_power : 623.5;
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
