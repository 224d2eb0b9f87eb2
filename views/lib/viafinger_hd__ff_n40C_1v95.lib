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
            capacitance : 0.002321223;
            rise_capacitance : 0.002430389;
            fall_capacitance : 0.002212056;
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
                        "0.01606186, 0.02024662, 0.03095393, 0.05819957, 0.1281388, 0.3098518, 0.7843788", \
                        "0.02173871, 0.02573702, 0.03620083, 0.06334124, 0.1334554, 0.3154053, 0.7900789", \
                        "0.03314817, 0.0385926, 0.04954448, 0.07627406, 0.1462167, 0.3283337, 0.803231", \
                        "0.05190031, 0.06021923, 0.07704123, 0.1075698, 0.1768349, 0.3586657, 0.8336913", \
                        "0.08615657, 0.09791596, 0.1229149, 0.169664, 0.2493971, 0.4300096, 0.9044968", \
                        "0.1556823, 0.1712995, 0.2053836, 0.2736502, 0.3951417, 0.5975253, 1.069625", \
                        "0.3049922, 0.3250254, 0.369818, 0.4621092, 0.6391955, 0.944785, 1.455578" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.008521396, 0.01024149, 0.01461161, 0.02577059, 0.0546783, 0.1301166, 0.3273369", \
                        "0.009990127, 0.01265025, 0.01807745, 0.02930103, 0.05822806, 0.1336819, 0.3309094", \
                        "0.009736377, 0.01375058, 0.02197066, 0.03718499, 0.06653766, 0.1419396, 0.3391521", \
                        "0.004418458, 0.01027028, 0.02244556, 0.04529593, 0.08509779, 0.1612391, 0.3582532", \
                        "-0.01420951, -0.005710783, 0.01192261, 0.04545779, 0.104923, 0.2054541, 0.4028087", \
                        "-0.06657988, -0.05418425, -0.02847971, 0.02015231, 0.1072831, 0.257179, 0.5072384", \
                        "-0.2002361, -0.1826126, -0.1454241, -0.07455159, 0.0518831, 0.2717589, 0.6444691" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01204328, 0.0175292, 0.0318839, 0.06942511, 0.1676057, 0.4243873, 1.095931", \
                        "0.01295069, 0.01775826, 0.03189747, 0.06942501, 0.1676108, 0.4243919, 1.095932", \
                        "0.01948753, 0.02307609, 0.03420186, 0.0694418, 0.1676237, 0.4243837, 1.095928", \
                        "0.03016288, 0.03623917, 0.04833213, 0.07614754, 0.1676287, 0.4244306, 1.095933", \
                        "0.04673896, 0.05601241, 0.07502348, 0.1087102, 0.1824926, 0.4243951, 1.095935", \
                        "0.07660919, 0.0884213, 0.1156907, 0.1687412, 0.2565595, 0.4533776, 1.095942", \
                        "0.1411184, 0.1541291, 0.1867865, 0.2602886, 0.3984064, 0.6185687, 1.147841" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.005130416, 0.006924118, 0.01215399, 0.02649041, 0.0639844, 0.1620464, 0.4185067", \
                        "0.008081496, 0.009958593, 0.01405392, 0.0267489, 0.06398684, 0.1620487, 0.4185071", \
                        "0.01307249, 0.01583879, 0.02148898, 0.03236242, 0.06481388, 0.1620459, 0.4185068", \
                        "0.02136082, 0.02549538, 0.03399571, 0.04970392, 0.07805044, 0.1635199, 0.4185072", \
                        "0.03660112, 0.04238888, 0.05456373, 0.0779638, 0.1189084, 0.1921669, 0.4202705", \
                        "0.06673221, 0.07478462, 0.09177076, 0.1247942, 0.1854437, 0.288614, 0.4791763", \
                        "0.1302214, 0.1405948, 0.1638237, 0.2100547, 0.2955008, 0.4484724, 0.7045353" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.007371808, 0.007505029, 0.007746065, 0.008051846, 0.008294707, 0.008428123, 0.00849144", \
                        "0.007249125, 0.00731797, 0.007475187, 0.007749481, 0.008077477, 0.008317782, 0.008445287", \
                        "0.007314386, 0.007323288, 0.007368932, 0.00751981, 0.007795912, 0.008119555, 0.00834641", \
                        "0.007713827, 0.007666085, 0.007597533, 0.007544402, 0.007633465, 0.00787694, 0.008175189", \
                        "0.008973979, 0.008812165, 0.008560114, 0.008246093, 0.007951225, 0.007854118, 0.008008386", \
                        "0.01249669, 0.01208029, 0.01142767, 0.01060358, 0.009674664, 0.008820307, 0.008306492", \
                        "0.02172652, 0.02088493, 0.01938094, 0.01737518, 0.01517258, 0.01279598, 0.01061019" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.001114557, -0.0009935084, -0.0008344433, -0.0007078773, -0.0006399553, -0.0006104237, -0.0005985668", \
                        "-0.001361511, -0.001235328, -0.001032656, -0.0008264147, -0.0006953826, -0.0006332377, -0.0006073746", \
                        "-0.001499969, -0.001423847, -0.00125404, -0.001006544, -0.0007958185, -0.000678292, -0.0006257382", \
                        "-0.001259695, -0.001293118, -0.001278496, -0.001141209, -0.0009182991, -0.0007448125, -0.0006546138", \
                        "-7.296699e-06, -0.0002358013, -0.0005592644, -0.000808122, -0.0008453602, -0.0007471809, -0.000660109", \
                        "0.003722914, 0.003236904, 0.002349627, 0.001183321, 0.0002556361, -0.000225957, -0.0004208884", \
                        "0.01321896, 0.01244681, 0.01086242, 0.008204175, 0.004991837, 0.002530288, 0.001048605" \
                    );
                }
            }
        }
    }
}
