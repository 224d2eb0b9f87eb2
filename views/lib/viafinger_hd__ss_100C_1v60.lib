library ("viafinger_hd__ss_100C_1v60") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ss' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("viafinger_hd__inv_1") {
        /* 3 sites; from the C-only extracted netlist build/ext/ss/viafinger_hd__inv_1.spice */
        area : 3.7536;
        cell_leakage_power : 0.005678684;
        leakage_power () {
            when : "!A";
            value : 0.005385057;
        }
        leakage_power () {
            when : "A";
            value : 0.005972312;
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
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002384667;
            rise_capacitance : 0.002453047;
            fall_capacitance : 0.002316287;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.16;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.03941046, 0.04905058, 0.0731883, 0.1347551, 0.2944542, 0.7113981, 1.801501", \
                        "0.04469303, 0.0544062, 0.07885374, 0.1408208, 0.3008074, 0.7178929, 1.808056", \
                        "0.05879658, 0.06834197, 0.09278222, 0.1551215, 0.3155519, 0.7329116, 1.823201", \
                        "0.09183293, 0.1027, 0.1267124, 0.1889355, 0.3497694, 0.7675723, 1.858117", \
                        "0.1468791, 0.1656708, 0.2026069, 0.2688527, 0.4294716, 0.8476629, 1.93862", \
                        "0.233664, 0.2661646, 0.3298664, 0.4388627, 0.6153614, 1.033154, 2.124417", \
                        "0.3674331, 0.4228071, 0.532088, 0.7194235, 1.009779, 1.463286, 2.553715" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.02243361, 0.02692977, 0.03828641, 0.06739602, 0.1430625, 0.3407097, 0.8575096", \
                        "0.02804922, 0.0326516, 0.0441876, 0.07346223, 0.1492221, 0.3469106, 0.8637285", \
                        "0.041416, 0.04633438, 0.05799714, 0.08749364, 0.1634226, 0.3611953, 0.8780486", \
                        "0.06395401, 0.07232728, 0.08904979, 0.1201084, 0.1962277, 0.3941366, 0.9110562", \
                        "0.09813759, 0.1123399, 0.1404656, 0.1896807, 0.2722212, 0.4701811, 0.9871669", \
                        "0.1466377, 0.1711306, 0.2191431, 0.3019858, 0.4333482, 0.6461069, 1.162835", \
                        "0.2058034, 0.2483907, 0.3316257, 0.4734284, 0.6942025, 1.026297, 1.568945" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.03189194, 0.04423165, 0.07655323, 0.1610593, 0.3821091, 0.9602397, 2.472178", \
                        "0.03188162, 0.04423103, 0.07655431, 0.1610564, 0.3821079, 0.9602335, 2.47218", \
                        "0.03191858, 0.04426788, 0.07654033, 0.1610644, 0.3821101, 0.9602339, 2.47218", \
                        "0.04237583, 0.05095197, 0.0781845, 0.1611211, 0.3821121, 0.9602429, 2.472178", \
                        "0.07399869, 0.08458459, 0.1056149, 0.1696248, 0.3821678, 0.9602422, 2.472177", \
                        "0.1314805, 0.1482844, 0.1816967, 0.2412343, 0.4038649, 0.9602328, 2.47218", \
                        "0.2328232, 0.262546, 0.3189024, 0.4141276, 0.5690487, 1.002792, 2.472176" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01434173, 0.02002124, 0.03482774, 0.07359213, 0.1749802, 0.4401471, 1.133664", \
                        "0.01436603, 0.02002231, 0.03482283, 0.07358842, 0.1749778, 0.4401527, 1.133658", \
                        "0.01724683, 0.02168792, 0.03506234, 0.07360328, 0.1749821, 0.4401473, 1.133657", \
                        "0.02961889, 0.03460446, 0.04499959, 0.07626248, 0.1749934, 0.4401621, 1.133654", \
                        "0.05296503, 0.06063144, 0.07618567, 0.1050218, 0.183024, 0.4401487, 1.133648", \
                        "0.09744262, 0.1096977, 0.1339258, 0.1772656, 0.2518913, 0.4569961, 1.133659", \
                        "0.1814335, 0.2023905, 0.2421157, 0.3100652, 0.4224035, 0.6099697, 1.162303" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006998215, 0.008113538, 0.01090968, 0.01804441, 0.03657014, 0.08495212, 0.2114512", \
                        "0.006819857, 0.007948653, 0.01078802, 0.01797657, 0.03653909, 0.08493914, 0.2114457", \
                        "0.006657496, 0.007771681, 0.01061492, 0.01785613, 0.03647716, 0.08491272, 0.2114353", \
                        "0.006543517, 0.007631344, 0.01044053, 0.01768643, 0.03636363, 0.08485719, 0.2114123", \
                        "0.006499974, 0.007562321, 0.01032492, 0.01750934, 0.03619856, 0.08475058, 0.2113608", \
                        "0.006553206, 0.007588792, 0.01030547, 0.0174283, 0.03603909, 0.08459305, 0.2112641", \
                        "0.006820272, 0.00782501, 0.01048315, 0.01751387, 0.03600865, 0.08446329, 0.2111281" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.001278772, -0.002251549, -0.004889845, -0.01191804, -0.03039079, -0.07874806, -0.2052369", \
                        "-0.001448335, -0.002388423, -0.004976026, -0.01195946, -0.03040783, -0.07875451, -0.2052391", \
                        "-0.001671553, -0.002593927, -0.005131216, -0.0120464, -0.03044711, -0.0787707, -0.2052456", \
                        "-0.00188274, -0.002824077, -0.005354151, -0.01220377, -0.03052794, -0.07880561, -0.2052597", \
                        "-0.002013072, -0.00299252, -0.005573075, -0.01242578, -0.03067616, -0.07887812, -0.2052903", \
                        "-0.002016581, -0.00303329, -0.005684002, -0.01262302, -0.03088341, -0.07900998, -0.2053529", \
                        "-0.001789772, -0.00284811, -0.005578668, -0.0126426, -0.03103324, -0.0791839, -0.2054614" \
                    );
                }
            }
        }
    }
}
