library ("viafinger_hd__tt_025C_1v80") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'tt' (1.8 V FETs), tran step 10.0 ps (at most 1000.0 ps), reltol 5e-05, trtol 0.5, trap, one run per point; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed; max_capacitance = the largest load at which the worst output transition reaches default_max_transition (1.5 ns), rounded down to 0.0001 pF; index_2 ends at the larger of the pin's max_capacitance at this corner and at tt; tables of several side inputs hold the worst */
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
        cell_leakage_power : 0.004073896;
        leakage_power () {
            when : "!A";
            value : 0.003421174;
        }
        leakage_power () {
            when : "A";
            value : 0.004726619;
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
            capacitance : 0.0022942;
            rise_capacitance : 0.00241935;
            fall_capacitance : 0.002169051;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1593;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.02233903, 0.02818312, 0.04288385, 0.07996982, 0.1753609, 0.4235963, 1.072868", \
                        "0.02798322, 0.03369166, 0.04829493, 0.08551205, 0.1813314, 0.4300217, 1.078595", \
                        "0.04200794, 0.04778345, 0.06207815, 0.09917687, 0.1951743, 0.4440638, 1.093295", \
                        "0.06588851, 0.07560478, 0.09470957, 0.1319801, 0.2277116, 0.4769242, 1.126363", \
                        "0.1045322, 0.120436, 0.1517342, 0.2063404, 0.3042863, 0.552961, 1.202827", \
                        "0.1696851, 0.1944116, 0.2446555, 0.3339499, 0.4773466, 0.7308056, 1.378621", \
                        "0.2897859, 0.3257951, 0.4014767, 0.5422736, 0.7756566, 1.135306, 1.788957" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.01233061, 0.01479323, 0.02099099, 0.03677206, 0.07764955, 0.1843119, 0.4629855", \
                        "0.0165952, 0.01941715, 0.02566287, 0.041528, 0.08248124, 0.189132, 0.4677902", \
                        "0.02220821, 0.02668909, 0.03574033, 0.0526543, 0.09363914, 0.200328, 0.4790317", \
                        "0.02776279, 0.03489284, 0.04925248, 0.0750225, 0.119657, 0.2263113, 0.5049394", \
                        "0.02915647, 0.04053137, 0.06330228, 0.1040457, 0.1719123, 0.28653, 0.5648761", \
                        "0.01469743, 0.03271327, 0.06886835, 0.1336045, 0.2405395, 0.4116836, 0.7038801", \
                        "-0.04490532, -0.01686464, 0.03995411, 0.1421499, 0.3116781, 0.5808866, 1.005034" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.01739009, 0.02485831, 0.04438178, 0.09540976, 0.2287704, 0.577283, 1.488049", \
                        "0.01739046, 0.02485673, 0.04437992, 0.0954119, 0.2287543, 0.5772603, 1.488085", \
                        "0.02143342, 0.02714171, 0.04461549, 0.09541176, 0.2287643, 0.5771858, 1.488018", \
                        "0.03562239, 0.04178384, 0.05468429, 0.09736364, 0.2287529, 0.5772505, 1.488099", \
                        "0.05961644, 0.06947756, 0.08849977, 0.1234669, 0.233619, 0.5771766, 1.488023", \
                        "0.09821615, 0.1148475, 0.1470094, 0.2009951, 0.2932896, 0.5853961, 1.487861", \
                        "0.1620239, 0.1876408, 0.240335, 0.3322059, 0.4731169, 0.7118563, 1.499548" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.006827317, 0.009799226, 0.01757506, 0.03789341, 0.09100627, 0.2297699, 0.5924437", \
                        "0.008645077, 0.01092432, 0.01781316, 0.03789573, 0.09098263, 0.229786, 0.5925275", \
                        "0.01433123, 0.0172139, 0.02317127, 0.03954082, 0.0909961, 0.2297742, 0.5924224", \
                        "0.02446164, 0.02885381, 0.03770383, 0.05413474, 0.09557257, 0.2297742, 0.5924297", \
                        "0.0424396, 0.04930231, 0.06292119, 0.08747852, 0.1301004, 0.2391801, 0.5924677", \
                        "0.07493451, 0.0857465, 0.1071098, 0.1451381, 0.2089608, 0.3157405, 0.6093116", \
                        "0.1353164, 0.1523793, 0.1861886, 0.2456533, 0.3445455, 0.5045653, 0.7720646" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.007756045, 0.009199683, 0.01281009, 0.02191792, 0.04535864, 0.1063727, 0.2657122", \
                        "0.007559351, 0.00896858, 0.01257052, 0.02173786, 0.04525925, 0.1063291, 0.2656963", \
                        "0.007448758, 0.008816093, 0.01235729, 0.02150026, 0.04508574, 0.1062395, 0.2656574", \
                        "0.007454364, 0.00878094, 0.01225196, 0.02130602, 0.04485864, 0.1060795, 0.2655773", \
                        "0.007662542, 0.008947474, 0.01233961, 0.02127515, 0.04469922, 0.1058741, 0.265436", \
                        "0.00836294, 0.009583013, 0.01286229, 0.02162241, 0.04482296, 0.1057899, 0.2652733", \
                        "0.01035184, 0.01143391, 0.01448933, 0.02294231, 0.04573838, 0.1062481, 0.265353" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "-0.001745748, -0.002953558, -0.006251759, -0.0150936, -0.0383785, -0.09932306, -0.2586353", \
                        "-0.001984809, -0.003167143, -0.006404657, -0.01517529, -0.03841448, -0.09933769, -0.2586411", \
                        "-0.002224588, -0.00341996, -0.006634432, -0.0153267, -0.03848894, -0.09936928, -0.2586537", \
                        "-0.002352065, -0.003597224, -0.006868017, -0.0155474, -0.03862541, -0.0994334, -0.2586803", \
                        "-0.002245978, -0.003554469, -0.006936006, -0.01572892, -0.03881084, -0.0995437, -0.2587307", \
                        "-0.001597254, -0.003003596, -0.006555193, -0.01558186, -0.0388711, -0.0996528, -0.2587976", \
                        "0.0004390359, -0.001129875, -0.004991636, -0.01447146, -0.03826393, -0.09944534, -0.2587537" \
                    );
                }
            }
        }
    }
}
