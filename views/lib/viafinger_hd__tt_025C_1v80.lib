library ("viafinger_hd__tt_025C_1v80") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'tt' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed */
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
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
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
        /* 3 sites; from the C-only extracted netlist build/ext/tt/viafinger_hd__inv_1.spice */
        area : 3.7536;
        cell_leakage_power : 0.004073922;
        leakage_power () {
            when : "!A";
            value : 0.003421187;
        }
        leakage_power () {
            when : "A";
            value : 0.004726657;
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
            capacitance : 0.002375022;
            rise_capacitance : 0.002504319;
            fall_capacitance : 0.002245725;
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
                        "0.02265673, 0.02851052, 0.0432168, 0.08036063, 0.1760239, 0.4252267, 1.076491", \
                        "0.02829381, 0.03399108, 0.04862045, 0.08595853, 0.181929, 0.4313401, 1.082705", \
                        "0.04236258, 0.04809031, 0.06240236, 0.09958462, 0.195763, 0.4454806, 1.097038", \
                        "0.06643892, 0.0760649, 0.09507826, 0.1323925, 0.2283406, 0.4782621, 1.130106", \
                        "0.1053372, 0.1211332, 0.1523664, 0.2069047, 0.3049551, 0.5545017, 1.206504", \
                        "0.1708718, 0.1955059, 0.2456232, 0.3347692, 0.4781832, 0.7321004, 1.383399", \
                        "0.2914256, 0.3272423, 0.402702, 0.5436784, 0.7774546, 1.137732, 1.793633" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01248298, 0.01494868, 0.0211533, 0.03696979, 0.07798007, 0.1850422, 0.4649589", \
                        "0.016782, 0.01957188, 0.02582787, 0.04173485, 0.08281153, 0.1899058, 0.4698363", \
                        "0.02246658, 0.02693173, 0.03595576, 0.05286247, 0.09398531, 0.2011192, 0.4810699", \
                        "0.02814661, 0.03523936, 0.04954097, 0.07531563, 0.119991, 0.2270477, 0.5069828", \
                        "0.02971379, 0.04101259, 0.06373343, 0.1044926, 0.1724184, 0.2872965, 0.5668974", \
                        "0.01556772, 0.03346732, 0.06951308, 0.1341944, 0.2413229, 0.4128238, 0.7059455", \
                        "-0.04360273, -0.01569787, 0.04089821, 0.143112, 0.3128937, 0.5826887, 1.007549" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.0176714, 0.02516481, 0.0447073, 0.09582683, 0.2295721, 0.5793057, 1.493972", \
                        "0.01769575, 0.02515635, 0.04470135, 0.09583398, 0.2295848, 0.5793037, 1.493974", \
                        "0.02164672, 0.02735939, 0.04487873, 0.09584322, 0.2295717, 0.5793093, 1.493976", \
                        "0.03590142, 0.04200334, 0.05480379, 0.09765098, 0.229567, 0.5793122, 1.493973", \
                        "0.06015802, 0.06984315, 0.08867479, 0.1235879, 0.2340451, 0.5793046, 1.493975", \
                        "0.09911275, 0.1155505, 0.1473147, 0.2010706, 0.2930813, 0.5868209, 1.493979", \
                        "0.1632401, 0.1886232, 0.2410585, 0.3325836, 0.4734886, 0.7127062, 1.503177" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006955299, 0.009918213, 0.01770564, 0.03807562, 0.09134217, 0.2306405, 0.5949722", \
                        "0.008715047, 0.01100379, 0.01791963, 0.03807422, 0.09133934, 0.2306405, 0.5949701", \
                        "0.01444026, 0.01730782, 0.02324162, 0.03968596, 0.09133899, 0.2306418, 0.5949697", \
                        "0.02462916, 0.02896095, 0.03775408, 0.05420069, 0.09582344, 0.2306486, 0.5949987", \
                        "0.04269505, 0.04951984, 0.06307662, 0.08758879, 0.1301532, 0.2398213, 0.5949765", \
                        "0.07534926, 0.08609601, 0.1073844, 0.1452889, 0.2090589, 0.3159887, 0.6107809", \
                        "0.1360652, 0.152892, 0.1864499, 0.2460079, 0.3445492, 0.5048917, 0.7731516" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.007851071, 0.009298393, 0.01291849, 0.02205268, 0.04557013, 0.1068368, 0.2669526", \
                        "0.007649889, 0.009059973, 0.01267203, 0.02186525, 0.04546893, 0.1067919, 0.2669345", \
                        "0.00753673, 0.008906397, 0.01245278, 0.0216231, 0.04529356, 0.1067013, 0.2668958", \
                        "0.007542494, 0.00887117, 0.01234379, 0.02141864, 0.04505806, 0.1065376, 0.2668143", \
                        "0.007748954, 0.00903519, 0.01243352, 0.021381, 0.04489407, 0.1063239, 0.2666671", \
                        "0.008446101, 0.00966772, 0.01294931, 0.02173043, 0.04500828, 0.106238, 0.2664983", \
                        "0.01042526, 0.01151158, 0.01457263, 0.02305232, 0.04593439, 0.1066912, 0.2665735" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.001709992, -0.002920414, -0.006223386, -0.01508752, -0.03845053, -0.09964564, -0.2597302", \
                        "-0.001954357, -0.003135836, -0.006378672, -0.01517036, -0.03848693, -0.09966029, -0.2597359", \
                        "-0.002195227, -0.003391199, -0.00661069, -0.01532386, -0.03856245, -0.09969228, -0.2597487", \
                        "-0.002326571, -0.00357315, -0.006848677, -0.0155482, -0.03870107, -0.0997575, -0.2597757", \
                        "-0.002225039, -0.003534706, -0.006921044, -0.01573418, -0.03889053, -0.09987021, -0.2598272", \
                        "-0.001581017, -0.002988057, -0.006544358, -0.01559187, -0.03895588, -0.09998354, -0.2598965", \
                        "0.0004470362, -0.001121144, -0.004986154, -0.01448646, -0.03835521, -0.0997822, -0.2598576" \
                    );
                }
            }
        }
    }
}
