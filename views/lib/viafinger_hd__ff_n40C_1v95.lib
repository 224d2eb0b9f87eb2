library ("viafinger_hd__ff_n40C_1v95") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ff' (1.8 V FETs), tran step 10.0 ps, reltol 3e-05, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2, fall = E(VPWR), leakage energy of the window removed */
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
                        "0.007371408, 0.007504671, 0.007745754, 0.008051551, 0.008294645, 0.008427985, 0.008491364", \
                        "0.007249218, 0.007318128, 0.007475189, 0.007749389, 0.008077402, 0.008317458, 0.008444927", \
                        "0.007314049, 0.007323064, 0.007369101, 0.007519831, 0.007796091, 0.008119565, 0.008346377", \
                        "0.007713645, 0.007666064, 0.007597503, 0.007544731, 0.007633264, 0.007877071, 0.00817518", \
                        "0.008973106, 0.008811866, 0.008559994, 0.008246369, 0.007950796, 0.007854318, 0.008008436", \
                        "0.01249664, 0.01208031, 0.01142782, 0.0106033, 0.009674214, 0.008819871, 0.008306309", \
                        "0.02172666, 0.02088498, 0.01938107, 0.01737525, 0.01517263, 0.01279602, 0.01061021" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.001114557, -0.0009935084, -0.0008344434, -0.0007078778, -0.0006399551, -0.0006104239, -0.0005985677", \
                        "-0.001361511, -0.001235329, -0.00103265, -0.0008264151, -0.0006953829, -0.000633238, -0.0006073757", \
                        "-0.001499966, -0.001423847, -0.001254038, -0.001006536, -0.00079582, -0.0006782912, -0.0006257386", \
                        "-0.001259734, -0.001293157, -0.00127853, -0.001141259, -0.0009183284, -0.0007448424, -0.0006546453", \
                        "-7.284779e-06, -0.0002357808, -0.0005592618, -0.0008081241, -0.0008453567, -0.0007471708, -0.0006601042", \
                        "0.003722931, 0.003236915, 0.002349577, 0.001183322, 0.0002556137, -0.0002258848, -0.0004208957", \
                        "0.0132189, 0.01244675, 0.01086241, 0.00820417, 0.004991881, 0.002530335, 0.001048639" \
                    );
                }
            }
        }
    }
}
