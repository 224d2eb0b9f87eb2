library ("viafinger_hd__ff_n40C_1v95") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'ff' (1.8 V FETs), tran step 10.0 ps (at most 1000.0 ps), reltol 5e-05, trtol 0.5, trap, one run per point; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2/2 on both edges (the kit's convention), leakage energy of the window removed; max_capacitance = the largest load at which the worst output transition reaches default_max_transition (1.5 ns), rounded down to 0.0001 pF; index_2 ends at the larger of the pin's max_capacitance at this corner and at tt; tables of several side inputs hold the worst */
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
        cell_leakage_power : 0.006514731;
        leakage_power () {
            when : "!A";
            value : 0.003836621;
        }
        leakage_power () {
            when : "A";
            value : 0.009192841;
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
            capacitance : 0.002255992;
            rise_capacitance : 0.002362925;
            fall_capacitance : 0.002149059;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.2164;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "0.01587134, 0.02041099, 0.03259825, 0.06515163, 0.1532209, 0.3941484, 1.055562", \
                        "0.02154985, 0.02588949, 0.0378086, 0.07028008, 0.1585012, 0.3994381, 1.06151", \
                        "0.03287495, 0.03877052, 0.051108, 0.08320549, 0.1713105, 0.4127795, 1.074024", \
                        "0.05149578, 0.0605118, 0.07922052, 0.1143462, 0.2018462, 0.4431267, 1.104676", \
                        "0.08559103, 0.09835533, 0.1262381, 0.1793458, 0.2742162, 0.5139896, 1.176283", \
                        "0.1550158, 0.1718483, 0.2100972, 0.2882984, 0.4291437, 0.6812598, 1.341055", \
                        "0.3040743, 0.325773, 0.3760491, 0.4826547, 0.690541, 1.052106, 1.725236" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "0.008429928, 0.01029404, 0.01526562, 0.0286148, 0.06502693, 0.1649843, 0.4398796", \
                        "0.009846781, 0.01272796, 0.01877914, 0.03213629, 0.06858266, 0.168593, 0.4435515", \
                        "0.009539053, 0.01388324, 0.02303665, 0.04035422, 0.07687981, 0.176822, 0.4517523", \
                        "0.004151166, 0.01048741, 0.02405566, 0.05008129, 0.09634437, 0.1960739, 0.4708549", \
                        "-0.01458194, -0.005380107, 0.01429317, 0.05260251, 0.1217318, 0.2414026, 0.5152116", \
                        "-0.0671234, -0.05367436, -0.02502087, 0.03049947, 0.1323363, 0.3106255, 0.6193585", \
                        "-0.2010409, -0.1819256, -0.1403782, -0.05946325, 0.08829903, 0.3513361, 0.8055447" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "0.01183319, 0.01778329, 0.0341503, 0.07915374, 0.202883, 0.5432588, 1.479705", \
                        "0.01277119, 0.01798926, 0.03414904, 0.07915121, 0.2029611, 0.5434323, 1.479744", \
                        "0.01925794, 0.0232449, 0.03615825, 0.0791566, 0.2029583, 0.5433202, 1.479826", \
                        "0.02984351, 0.03644594, 0.04993736, 0.08437316, 0.2029534, 0.5433368, 1.47971", \
                        "0.04614648, 0.05631577, 0.07752172, 0.115758, 0.2130331, 0.5434445, 1.479346", \
                        "0.07588771, 0.08879848, 0.1195122, 0.1798121, 0.2810891, 0.559235, 1.479438", \
                        "0.1404423, 0.1546587, 0.191625, 0.2770797, 0.4368198, 0.7011382, 1.49944" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "0.005069714, 0.007016842, 0.01301669, 0.03019829, 0.0774519, 0.2074249, 0.5648989", \
                        "0.008004084, 0.01004556, 0.01476159, 0.03032556, 0.07744922, 0.20741, 0.5648544", \
                        "0.01295811, 0.01597127, 0.02227401, 0.03523314, 0.0777315, 0.2074347, 0.5649265", \
                        "0.02118952, 0.02567561, 0.03515488, 0.05305834, 0.08852366, 0.2075499, 0.5648387", \
                        "0.03634858, 0.04265503, 0.05626418, 0.08302366, 0.1305986, 0.2285734, 0.5649074", \
                        "0.06639349, 0.0751252, 0.0941326, 0.1321003, 0.203046, 0.3256287, 0.601147", \
                        "0.1297449, 0.1409084, 0.1671227, 0.220149, 0.3209308, 0.5041952, 0.8157699" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "0.008247783, 0.01005473, 0.01489265, 0.02779806, 0.06264969, 0.1579696, 0.4198548", \
                        "0.0081282, 0.009869807, 0.01461802, 0.02750771, 0.06245745, 0.1578786, 0.4198186", \
                        "0.008194133, 0.009871593, 0.01450669, 0.02726108, 0.06218798, 0.1577119, 0.4197423", \
                        "0.008598696, 0.01020928, 0.01471474, 0.02726937, 0.06199641, 0.1574828, 0.4196051", \
                        "0.009858853, 0.01134973, 0.01565752, 0.02791073, 0.06224954, 0.1574072, 0.4194444", \
                        "0.01339614, 0.01460883, 0.01848233, 0.03018771, 0.06381732, 0.1581725, 0.4196089", \
                        "0.02265145, 0.02340013, 0.02633081, 0.03676854, 0.06901697, 0.1617117, 0.4214336" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.001375154, 0.003782095, 0.01040192, 0.02860848, 0.07868212, 0.2164");
                    values ( \
                        "-0.002129035, -0.003662941, -0.008072715, -0.02053432, -0.055088, -0.1502655, -0.4120921", \
                        "-0.00237395, -0.003902606, -0.008261793, -0.02064035, -0.0551344, -0.1502837, -0.412099", \
                        "-0.002508271, -0.004090033, -0.008480006, -0.02080591, -0.05521927, -0.1503191, -0.4121126", \
                        "-0.002262324, -0.003961924, -0.008517008, -0.02094317, -0.05532818, -0.150372, -0.412134", \
                        "-0.001000644, -0.002911543, -0.007833973, -0.02065989, -0.05528021, -0.1503758, -0.4121371", \
                        "0.002742368, 0.0005510723, -0.005000472, -0.0188169, -0.05432443, -0.1499476, -0.4119472", \
                        "0.01225307, 0.00975069, 0.003412073, -0.01211434, -0.05005274, -0.1475829, -0.4107538" \
                    );
                }
            }
        }
    }
}
