library ("viafinger_hd__ff_n40C_1v95") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ff' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed */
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
    nom_voltage : 1.95;
    nom_temperature : -40;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        voltage : 1.95;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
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
        /* 3 sites; from the C-only extracted netlist build/ext/ff/viafinger_hd__inv_1.spice */
        area : 3.7536;
        cell_leakage_power : 0.006514722;
        leakage_power () {
            when : "!A";
            value : 0.003836589;
        }
        leakage_power () {
            when : "A";
            value : 0.009192855;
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
            capacitance : 0.002321225;
            rise_capacitance : 0.00243039;
            fall_capacitance : 0.00221206;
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
                        "0.01606119, 0.02024639, 0.03095363, 0.0581996, 0.1281402, 0.3098519, 0.7843794", \
                        "0.02174058, 0.02573857, 0.03620011, 0.06333927, 0.1334555, 0.3154037, 0.7900781", \
                        "0.03314719, 0.0385951, 0.04954488, 0.07627468, 0.1462168, 0.3283335, 0.8032314", \
                        "0.05190962, 0.0602121, 0.07704109, 0.1075699, 0.1768349, 0.358666, 0.8336888", \
                        "0.08615827, 0.097919, 0.122916, 0.1696631, 0.2493966, 0.4300132, 0.9044979", \
                        "0.155735, 0.1712515, 0.205382, 0.2736499, 0.3951442, 0.5975265, 1.069626", \
                        "0.3050282, 0.3250597, 0.3697919, 0.4621069, 0.6392069, 0.9447833, 1.455582" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.008521396, 0.01024149, 0.01461161, 0.02577059, 0.05467831, 0.1301166, 0.3273369", \
                        "0.009990126, 0.01265025, 0.01807745, 0.02930102, 0.05822806, 0.1336819, 0.3309094", \
                        "0.009736302, 0.01375058, 0.02197066, 0.03718499, 0.06653775, 0.1419397, 0.3391521", \
                        "0.004418856, 0.01027043, 0.02244554, 0.04529599, 0.08509743, 0.1612391, 0.3582532", \
                        "-0.01420997, -0.005711543, 0.01192257, 0.04545779, 0.1049226, 0.2054548, 0.4028078", \
                        "-0.0665798, -0.05418508, -0.02848003, 0.02015142, 0.1072813, 0.2571788, 0.5072413", \
                        "-0.200237, -0.1826149, -0.1454271, -0.07455206, 0.05189117, 0.2717506, 0.6444625" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01204445, 0.01753089, 0.03188405, 0.06942542, 0.1676048, 0.4243886, 1.095935", \
                        "0.01294355, 0.01775809, 0.03189003, 0.06942886, 0.167611, 0.4243923, 1.095936", \
                        "0.01947912, 0.0230738, 0.03418903, 0.06945028, 0.167626, 0.4243914, 1.095944", \
                        "0.03013947, 0.03623009, 0.04833119, 0.07614657, 0.1676234, 0.4243937, 1.095946", \
                        "0.04670835, 0.05601232, 0.0750309, 0.1087285, 0.1824931, 0.4243918, 1.095932", \
                        "0.07655398, 0.08842657, 0.1157641, 0.1687978, 0.2566065, 0.4534163, 1.095941", \
                        "0.1410853, 0.1541841, 0.1867361, 0.2603279, 0.3983709, 0.6185816, 1.147833" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.005130416, 0.006924119, 0.01215399, 0.02649053, 0.06398424, 0.1620465, 0.4185069", \
                        "0.008081494, 0.009958594, 0.01405396, 0.02674898, 0.06398685, 0.1620487, 0.4185073", \
                        "0.01307254, 0.01583843, 0.02148906, 0.03236212, 0.06481397, 0.1620459, 0.4185068", \
                        "0.02136082, 0.02549605, 0.03399732, 0.04970379, 0.07805041, 0.1635197, 0.4185078", \
                        "0.03660076, 0.04238956, 0.05456422, 0.07796223, 0.118909, 0.1921674, 0.4202685", \
                        "0.06673963, 0.07478513, 0.09177181, 0.1247941, 0.1854443, 0.2886074, 0.4791776", \
                        "0.1302518, 0.14061, 0.1638414, 0.2100595, 0.295494, 0.4484688, 0.7045347" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.008322033, 0.00999086, 0.01424794, 0.02505685, 0.05276895, 0.1247426, 0.3126914", \
                        "0.008199843, 0.009804316, 0.01397737, 0.02475469, 0.05255171, 0.1246321, 0.3126449", \
                        "0.008264674, 0.009809253, 0.01387128, 0.02452513, 0.0522704, 0.1244342, 0.3125464", \
                        "0.00866427, 0.01015225, 0.01409969, 0.02455003, 0.05210757, 0.1241917, 0.3123752", \
                        "0.009923731, 0.01129805, 0.01506218, 0.02525167, 0.0524251, 0.1241689, 0.3122084", \
                        "0.01344727, 0.01456649, 0.01793, 0.0276086, 0.05414852, 0.1251345, 0.3125063", \
                        "0.02267729, 0.02337117, 0.02588325, 0.03438054, 0.05964693, 0.1291106, 0.3148102" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.002065182, -0.003479697, -0.007336627, -0.01771317, -0.04511426, -0.116925, -0.3047986", \
                        "-0.002312136, -0.003721517, -0.007534834, -0.01783171, -0.04516969, -0.1169478, -0.3048074", \
                        "-0.002450591, -0.003910036, -0.007756222, -0.01801183, -0.04527013, -0.1169929, -0.3048257", \
                        "-0.002210359, -0.003779345, -0.007780714, -0.01814656, -0.04539263, -0.1170594, -0.3048546", \
                        "-0.0009579098, -0.002721969, -0.007061446, -0.01781342, -0.04531966, -0.1170618, -0.3048601", \
                        "0.002772306, 0.0007507267, -0.004152607, -0.01582198, -0.04421869, -0.1165405, -0.3046209", \
                        "0.01226827, 0.009960566, 0.004360223, -0.008801127, -0.03948242, -0.1137843, -0.3031514" \
                    );
                }
            }
        }
    }
}
