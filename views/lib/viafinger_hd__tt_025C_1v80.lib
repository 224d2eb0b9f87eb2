library ("viafinger_hd__tt_025C_1v80") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'tt' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2, fall = E(VPWR), leakage energy of the window removed */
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
            capacitance : 0.002375021;
            rise_capacitance : 0.002504319;
            fall_capacitance : 0.002245724;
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
                        "0.02265379, 0.02851001, 0.04321908, 0.08036068, 0.1760237, 0.4252264, 1.076491", \
                        "0.02829006, 0.03399537, 0.04862215, 0.08596186, 0.1819317, 0.4313423, 1.082707", \
                        "0.04235952, 0.04808681, 0.0624008, 0.09958243, 0.195761, 0.4454787, 1.097037", \
                        "0.06643806, 0.07606378, 0.0950759, 0.1323921, 0.2283359, 0.4782622, 1.130106", \
                        "0.1053257, 0.1211242, 0.1523688, 0.2069034, 0.3049559, 0.5545015, 1.206504", \
                        "0.1708798, 0.1954973, 0.24562, 0.3347707, 0.4781841, 0.7320985, 1.383399", \
                        "0.2914284, 0.3272384, 0.4027025, 0.5436796, 0.7774575, 1.137733, 1.793635" \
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
                        "0.02971379, 0.04101257, 0.06373344, 0.1044926, 0.1724183, 0.2872965, 0.5668974", \
                        "0.01556763, 0.03346723, 0.06951306, 0.1341945, 0.2413229, 0.4128241, 0.7059447", \
                        "-0.0435984, -0.01570607, 0.04089854, 0.1431116, 0.3128876, 0.5826903, 1.007546" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01770596, 0.02516669, 0.04470867, 0.09582901, 0.2295681, 0.579306, 1.493972", \
                        "0.01770612, 0.02515667, 0.04471356, 0.09583561, 0.2295737, 0.5793057, 1.493973", \
                        "0.0216338, 0.02736843, 0.04487791, 0.09584429, 0.2295723, 0.5793098, 1.493975", \
                        "0.03589786, 0.04201492, 0.05480482, 0.09764478, 0.2295656, 0.5793146, 1.493972", \
                        "0.06015885, 0.06984071, 0.08868064, 0.1235904, 0.2340603, 0.5793067, 1.493973", \
                        "0.0991067, 0.1155474, 0.147304, 0.2010717, 0.2930761, 0.5868222, 1.493975", \
                        "0.1632314, 0.1886159, 0.2410682, 0.3325879, 0.4734897, 0.7126872, 1.503167" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006955299, 0.009918213, 0.01770564, 0.03807562, 0.09134217, 0.2306405, 0.5949722", \
                        "0.008715047, 0.01100379, 0.01791963, 0.03807422, 0.09133934, 0.2306405, 0.5949697", \
                        "0.01444026, 0.01730782, 0.02324162, 0.03968596, 0.091339, 0.2306418, 0.5949694", \
                        "0.02462916, 0.02896095, 0.03775408, 0.05420069, 0.09582345, 0.2306486, 0.5949978", \
                        "0.04269497, 0.04951977, 0.06307659, 0.08758881, 0.1301532, 0.2398213, 0.5949772", \
                        "0.07534924, 0.08609563, 0.1073841, 0.145289, 0.2090581, 0.3159893, 0.6107895", \
                        "0.1360632, 0.1529022, 0.1864657, 0.2460148, 0.3445497, 0.5048877, 0.7731625" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.007040717, 0.007179872, 0.007378213, 0.007563001, 0.007674882, 0.007728531, 0.007752631", \
                        "0.006840557, 0.006942142, 0.007132157, 0.007376201, 0.007574166, 0.00768409, 0.007734905", \
                        "0.006726548, 0.006787401, 0.006911925, 0.007133045, 0.007397898, 0.007592673, 0.007695509", \
                        "0.00673226, 0.006752842, 0.006803714, 0.006928736, 0.007162718, 0.007429278, 0.007614212", \
                        "0.006939101, 0.006916935, 0.006893322, 0.006891532, 0.006998701, 0.007215644, 0.007467145", \
                        "0.007636549, 0.00754946, 0.007409083, 0.007240689, 0.007113108, 0.007129728, 0.00729834", \
                        "0.009615197, 0.009393183, 0.009032323, 0.008562603, 0.008039153, 0.007582892, 0.007373507" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.0008999922, -0.0008020047, -0.0006830642, -0.0005977998, -0.0005552634, -0.0005373489, -0.0005302124", \
                        "-0.001144357, -0.001017427, -0.0008383494, -0.0006806409, -0.0005916585, -0.0005519969, -0.0005359237", \
                        "-0.001385227, -0.00127279, -0.001070368, -0.0008341429, -0.0006671874, -0.0005839821, -0.0005486754", \
                        "-0.001516571, -0.001454741, -0.001308355, -0.001058479, -0.0008057998, -0.0006492093, -0.0005757051", \
                        "-0.001415038, -0.001416296, -0.001380723, -0.001244458, -0.0009952661, -0.0007619139, -0.0006272174", \
                        "-0.0007710187, -0.00086965, -0.001004036, -0.001102147, -0.00106061, -0.0008752508, -0.0006964812", \
                        "0.001257007, 0.0009972126, 0.0005540966, 3.227409e-06, -0.000459991, -0.0006739447, -0.0006576856" \
                    );
                }
            }
        }
    }
}
