library ("viafinger_hd__ss_100C_1v60") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ss' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2, fall = E(VPWR), leakage energy of the window removed */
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
            capacitance : 0.00238468;
            rise_capacitance : 0.002453047;
            fall_capacitance : 0.002316312;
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
                        "0.03940926, 0.0490468, 0.07318678, 0.1347528, 0.2944526, 0.711397, 1.8015", \
                        "0.0447004, 0.0544148, 0.0788604, 0.1408265, 0.3008118, 0.717897, 1.80806", \
                        "0.05878838, 0.06834015, 0.09278502, 0.1551236, 0.3155558, 0.7329136, 1.823204", \
                        "0.09183082, 0.1026995, 0.126712, 0.1889349, 0.3497697, 0.7675718, 1.858117", \
                        "0.1468852, 0.1656725, 0.2026016, 0.2688508, 0.4294696, 0.8476621, 1.938618", \
                        "0.2336663, 0.2661659, 0.3298661, 0.4388639, 0.6153687, 1.033154, 2.124417", \
                        "0.3674325, 0.4228074, 0.5320916, 0.7194214, 1.009778, 1.463287, 2.553715" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.02243361, 0.02692977, 0.03828641, 0.06739602, 0.1430625, 0.340709, 0.8575099", \
                        "0.02804922, 0.0326516, 0.0441876, 0.07346223, 0.1492221, 0.3469105, 0.8637287", \
                        "0.041416, 0.04633438, 0.05799714, 0.08749364, 0.1634228, 0.3611951, 0.8780489", \
                        "0.06395459, 0.07232433, 0.08905057, 0.1201082, 0.1962287, 0.3941363, 0.9110557", \
                        "0.09813851, 0.1123183, 0.1404687, 0.18968, 0.2722199, 0.4701869, 0.9871664", \
                        "0.1466129, 0.1711224, 0.2191443, 0.3019841, 0.4333479, 0.6461098, 1.162835", \
                        "0.2057911, 0.2483807, 0.3316249, 0.4734307, 0.694209, 1.026297, 1.568946" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.03191245, 0.04423165, 0.07655227, 0.1610608, 0.3821126, 0.9602399, 2.472179", \
                        "0.03188066, 0.04426015, 0.07654936, 0.1610554, 0.38211, 0.9602355, 2.472179", \
                        "0.0319456, 0.04426915, 0.07654385, 0.1610571, 0.3821089, 0.9602362, 2.472179", \
                        "0.04238187, 0.05095529, 0.07818558, 0.1611013, 0.3821155, 0.960243, 2.47218", \
                        "0.0740992, 0.08458113, 0.1055836, 0.1696335, 0.3821683, 0.96024, 2.472174", \
                        "0.1314812, 0.148292, 0.1816952, 0.2412279, 0.4038711, 0.960235, 2.472178", \
                        "0.2328151, 0.262557, 0.3189041, 0.4141254, 0.5690506, 1.002784, 2.472174" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01434173, 0.02002124, 0.03482774, 0.07359213, 0.1749793, 0.4401501, 1.133663", \
                        "0.01436603, 0.02002231, 0.03482283, 0.07358842, 0.1749777, 0.4401445, 1.133663", \
                        "0.01724683, 0.02168793, 0.03506233, 0.07360458, 0.1749819, 0.4401566, 1.133663", \
                        "0.02962845, 0.03461262, 0.04500499, 0.07625958, 0.1749931, 0.4401632, 1.133654", \
                        "0.0529639, 0.06063978, 0.07616525, 0.1050233, 0.1830446, 0.4401544, 1.133647", \
                        "0.09743286, 0.1097196, 0.1338737, 0.1772683, 0.2518882, 0.4570075, 1.13365", \
                        "0.1814276, 0.2023881, 0.2421176, 0.3100516, 0.4224059, 0.6099723, 1.162303" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006358298, 0.006439711, 0.006532105, 0.006595654, 0.006628282, 0.006644361, 0.006651207", \
                        "0.006180155, 0.006275133, 0.006410998, 0.006528265, 0.006597634, 0.006631745, 0.006646061", \
                        "0.006017426, 0.006097985, 0.006237478, 0.00640747, 0.006535408, 0.006605097, 0.006635479", \
                        "0.00590356, 0.005957455, 0.00606269, 0.006237855, 0.006421632, 0.006549398, 0.006612268", \
                        "0.005860561, 0.005888783, 0.005947474, 0.006060928, 0.006256533, 0.006442789, 0.006560809", \
                        "0.005913243, 0.005915041, 0.005928113, 0.005978375, 0.006097288, 0.006285353, 0.006464174", \
                        "0.006180288, 0.006151216, 0.006105625, 0.006065204, 0.006066702, 0.006155493, 0.006328124" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.0006387715, -0.0005777442, -0.0005123069, -0.000469368, -0.0004488536, -0.0004402741, -0.0004368738", \
                        "-0.0008083355, -0.0007146179, -0.0005984872, -0.0005107967, -0.0004658937, -0.0004467249, -0.0004390835", \
                        "-0.001031553, -0.0009201219, -0.0007536777, -0.0005977302, -0.0005051683, -0.0004629077, -0.0004456357", \
                        "-0.001242809, -0.001150282, -0.0009766609, -0.0007551353, -0.0005860373, -0.0004978534, -0.0004597247", \
                        "-0.001372995, -0.001318629, -0.001195478, -0.0009770457, -0.0007341673, -0.0005702825, -0.0004902455", \
                        "-0.001376478, -0.001359386, -0.001306449, -0.001174262, -0.00094145, -0.0007021663, -0.0005528917", \
                        "-0.001149818, -0.001174312, -0.001201135, -0.001193942, -0.001091313, -0.0008761201, -0.0006614157" \
                    );
                }
            }
        }
    }
}
