library ("viafinger_hd__tt_025C_1v80") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'tt' (1.8 V FETs), tran step 10 ps, reltol 0.001, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2, fall = E(VPWR), leakage energy of the window removed */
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
            capacitance : 0.002536522;
            rise_capacitance : 0.002534865;
            fall_capacitance : 0.002538179;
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
                        "0.02246143, 0.02833545, 0.04300081, 0.08012089, 0.1757789, 0.4249689, 1.076229", \
                        "0.02818783, 0.03385117, 0.0484659, 0.08579546, 0.1817688, 0.4311768, 1.082539", \
                        "0.04224847, 0.0479928, 0.0622927, 0.0994466, 0.1956035, 0.4453157, 1.096868", \
                        "0.06634893, 0.07596747, 0.09500089, 0.1323124, 0.2282461, 0.4781445, 1.129977", \
                        "0.1051733, 0.1210059, 0.1522311, 0.2068475, 0.3048877, 0.5543953, 1.206383", \
                        "0.170809, 0.1954682, 0.24558, 0.3347521, 0.4781638, 0.7320726, 1.38336", \
                        "0.2914346, 0.3272426, 0.4026926, 0.5436713, 0.7774519, 1.137727, 1.793629" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01238512, 0.0148003, 0.02098705, 0.03678189, 0.07778226, 0.1848407, 0.464755", \
                        "0.01675775, 0.01955702, 0.02580991, 0.04171145, 0.08278362, 0.1898757, 0.4698062", \
                        "0.02245134, 0.02691276, 0.03594578, 0.05286078, 0.09397956, 0.2011097, 0.4810615", \
                        "0.02809734, 0.03522391, 0.04952033, 0.07529701, 0.1199829, 0.2270328, 0.5069673", \
                        "0.02969523, 0.04100371, 0.06370182, 0.1044711, 0.1723908, 0.2872944, 0.566881", \
                        "0.01555501, 0.03341632, 0.06947115, 0.1341383, 0.2412873, 0.4127885, 0.7059248", \
                        "-0.04363494, -0.01571734, 0.04084809, 0.1430828, 0.3128802, 0.5826826, 1.007533" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01778235, 0.02519959, 0.04489433, 0.09596955, 0.2296538, 0.5793243, 1.493971", \
                        "0.01801615, 0.02545392, 0.04480039, 0.09593971, 0.2296975, 0.5793494, 1.49398", \
                        "0.022103, 0.02776778, 0.04518127, 0.09602046, 0.2297144, 0.5793523, 1.49398", \
                        "0.03662036, 0.043069, 0.05506182, 0.09813208, 0.2297146, 0.5793517, 1.493977", \
                        "0.06112531, 0.07075942, 0.08954227, 0.1239696, 0.2341859, 0.579353, 1.493978", \
                        "0.09920076, 0.115859, 0.1477001, 0.2013674, 0.2932262, 0.5868257, 1.493976", \
                        "0.1632143, 0.1886522, 0.2411275, 0.3326611, 0.4734892, 0.7127127, 1.503179" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.007193412, 0.01001736, 0.01772152, 0.03810984, 0.09141955, 0.2306808, 0.5950193", \
                        "0.008765946, 0.01108903, 0.01797945, 0.03811351, 0.09142852, 0.2306713, 0.5950066", \
                        "0.01454646, 0.01745391, 0.02328079, 0.03976703, 0.09137923, 0.2306759, 0.5950083", \
                        "0.02500241, 0.02922255, 0.03787742, 0.05432601, 0.09589094, 0.2307018, 0.5950298", \
                        "0.04293661, 0.04975293, 0.06322315, 0.08773812, 0.1303595, 0.2399757, 0.5950223", \
                        "0.07574817, 0.08645865, 0.1075438, 0.1454846, 0.209247, 0.3161311, 0.6108427", \
                        "0.1362155, 0.1530787, 0.1865873, 0.2460632, 0.3446509, 0.5049331, 0.773168" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006999569, 0.007132831, 0.007340183, 0.0075153, 0.007624857, 0.007684764, 0.007707553", \
                        "0.006787603, 0.00689591, 0.007082628, 0.00732999, 0.00753389, 0.007650872, 0.007701355", \
                        "0.006685483, 0.00675087, 0.006881323, 0.007090267, 0.007368133, 0.007566148, 0.00766803", \
                        "0.006746343, 0.006768181, 0.006751297, 0.006896362, 0.007140888, 0.00740687, 0.007589471", \
                        "0.006942556, 0.006925748, 0.006910683, 0.006868943, 0.006980008, 0.007197735, 0.007445418", \
                        "0.007635267, 0.007550537, 0.007416024, 0.007256223, 0.007115036, 0.007122567, 0.007291484", \
                        "0.009614336, 0.009393714, 0.009036823, 0.008566231, 0.008038915, 0.007583214, 0.007370857" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.0009090928, -0.0008060974, -0.0006884538, -0.0005966548, -0.0005512892, -0.0005327381, -0.0005250031", \
                        "-0.001161314, -0.001022067, -0.000841046, -0.0006777497, -0.0005876057, -0.000547985, -0.000531641", \
                        "-0.001374313, -0.00126345, -0.001072996, -0.0008367517, -0.0006675701, -0.0005839872, -0.0005484368", \
                        "-0.001498762, -0.001446039, -0.001310324, -0.00106242, -0.0008070773, -0.0006504861, -0.0005766426", \
                        "-0.001402054, -0.001412625, -0.001382163, -0.001247298, -0.0009972109, -0.0007626826, -0.0006278635", \
                        "-0.0007606068, -0.0008658554, -0.001004468, -0.001102067, -0.00106017, -0.0008754484, -0.0006970805", \
                        "0.001256852, 0.0009978798, 0.0005545031, 3.946617e-06, -0.0004591659, -0.0006735794, -0.0006576731" \
                    );
                }
            }
        }
    }
}
