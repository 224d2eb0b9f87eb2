library ("viafinger_hd__ss_100C_1v60") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ss' (1.8 V FETs), tran step 10.0 ps (at most 1000.0 ps), reltol 5e-05, trtol 0.5, trap, one run per point; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed; max_capacitance = the largest load at which the worst output transition reaches default_max_transition (1.5 ns), rounded down to 0.0001 pF; index_2 ends at the larger of the pin's max_capacitance at this corner and at tt; tables of several side inputs hold the worst */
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
        cell_leakage_power : 0.00567868;
        leakage_power () {
            when : "!A";
            value : 0.005385059;
        }
        leakage_power () {
            when : "A";
            value : 0.0059723;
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
            capacitance : 0.00227439;
            rise_capacitance : 0.002339035;
            fall_capacitance : 0.002209746;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0961;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.03850768, 0.04809909, 0.07222457, 0.1335822, 0.2929335, 0.7080249, 1.793737", \
                        "0.04386786, 0.05354176, 0.07793526, 0.1397697, 0.2994007, 0.7152669, 1.80138", \
                        "0.05799519, 0.06751438, 0.09192531, 0.1540222, 0.3139541, 0.7302715, 1.815348", \
                        "0.09081903, 0.1018736, 0.1258677, 0.1879293, 0.3483963, 0.7649247, 1.850464", \
                        "0.1454059, 0.1643561, 0.2014749, 0.2678417, 0.4280865, 0.8443895, 1.931627", \
                        "0.2311921, 0.2642215, 0.3282029, 0.4374031, 0.6138074, 1.030511, 2.117852", \
                        "0.3636174, 0.4194182, 0.5291642, 0.7168801, 1.007649, 1.460457, 2.545158" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.02197399, 0.0264637, 0.03781838, 0.06688021, 0.1423777, 0.3392078, 0.8543421", \
                        "0.02760205, 0.03219583, 0.04369355, 0.07288451, 0.1485247, 0.3453659, 0.8605479", \
                        "0.04091004, 0.04588803, 0.05754256, 0.08691978, 0.1627066, 0.359888, 0.8746063", \
                        "0.06321904, 0.07165038, 0.0884608, 0.1195693, 0.1954823, 0.3928057, 0.9075591", \
                        "0.09704396, 0.1113512, 0.1396102, 0.188964, 0.2714504, 0.4686563, 0.983198", \
                        "0.1448689, 0.1695976, 0.2177973, 0.3008008, 0.4322059, 0.644504, 1.159203", \
                        "0.2028885, 0.2458382, 0.3297536, 0.471502, 0.6922141, 1.024124, 1.565212" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.03128759, 0.04362444, 0.07592045, 0.160265, 0.3807159, 0.9566817, 2.462137", \
                        "0.03129172, 0.04364009, 0.07591893, 0.1602182, 0.3806316, 0.9568608, 2.461609", \
                        "0.03128674, 0.04362334, 0.07592181, 0.1602575, 0.3806748, 0.9568639, 2.461719", \
                        "0.04217262, 0.05069022, 0.0777935, 0.1602438, 0.3807012, 0.9565889, 2.46172", \
                        "0.07351723, 0.08412636, 0.1055046, 0.1691813, 0.3807166, 0.9567042, 2.462492", \
                        "0.1308056, 0.1477883, 0.1813593, 0.2411653, 0.4031009, 0.956699, 2.462334", \
                        "0.2313691, 0.261849, 0.3187838, 0.4140756, 0.5690581, 1.00102, 2.46201" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.01406754, 0.01973608, 0.0345431, 0.07322616, 0.1743715, 0.4385951, 1.129367", \
                        "0.01406759, 0.0197358, 0.03454001, 0.07321485, 0.1743676, 0.4386041, 1.129353", \
                        "0.01709834, 0.02152758, 0.03481871, 0.0732112, 0.1743206, 0.4386417, 1.129357", \
                        "0.02942697, 0.03451477, 0.04499239, 0.07604517, 0.1743869, 0.438681, 1.129244", \
                        "0.05267854, 0.06049828, 0.07612072, 0.104984, 0.1827087, 0.4386291, 1.129278", \
                        "0.09700566, 0.1093127, 0.133835, 0.1773808, 0.2521193, 0.4564603, 1.129197", \
                        "0.1806177, 0.2018888, 0.2416135, 0.3103369, 0.4230372, 0.610026, 1.160188" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "0.006835804, 0.007948657, 0.01073588, 0.0178506, 0.03631329, 0.0844957, 0.210382", \
                        "0.006669383, 0.007794338, 0.01062143, 0.01778836, 0.03628561, 0.08448434, 0.2103785", \
                        "0.006512107, 0.00762266, 0.01045726, 0.01767312, 0.03622707, 0.08445897, 0.2103686", \
                        "0.006402971, 0.007487725, 0.01028988, 0.01750784, 0.0361168, 0.08440494, 0.210346", \
                        "0.006359194, 0.007418729, 0.01017797, 0.01734715, 0.03595698, 0.08430321, 0.2102975", \
                        "0.006415933, 0.007449828, 0.01016209, 0.01726388, 0.03580754, 0.08415392, 0.2102063", \
                        "0.006686971, 0.007688906, 0.01034119, 0.01734953, 0.03577938, 0.08403042, 0.2100757" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001306705, 0.003414957, 0.008924685, 0.02332386, 0.06095483, 0.1593");
                    values ( \
                        "-0.001272865, -0.002246802, -0.004882753, -0.01189403, -0.03030531, -0.07846478, -0.2043434", \
                        "-0.001437371, -0.002379705, -0.004966452, -0.01193479, -0.03032252, -0.0784717, -0.2043462", \
                        "-0.001654782, -0.00258038, -0.005117304, -0.01201876, -0.03036011, -0.07848705, -0.2043522", \
                        "-0.001862026, -0.002804722, -0.005333577, -0.01217124, -0.03043839, -0.07852069, -0.2043657", \
                        "-0.001987127, -0.002966482, -0.005545371, -0.01238629, -0.03058184, -0.07859065, -0.2043953", \
                        "-0.001986872, -0.003002675, -0.005650338, -0.01257579, -0.03078211, -0.07871815, -0.2044556", \
                        "-0.001756169, -0.002813381, -0.005540563, -0.01258926, -0.03092416, -0.07888501, -0.2045596" \
                    );
                }
            }
        }
    }
}
