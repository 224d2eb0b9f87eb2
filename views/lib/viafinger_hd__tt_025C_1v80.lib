library ("viafinger_hd__tt_025C_1v80") {
    /* viafinger.char.characterize: ngspice, models sky130.lib.spice 'tt' (1.8 V FETs), tran step 5 ps, reltol 0.0001, gear; linear input ramps (20-80 % = index_1); power = internal energy per output transition in pJ: rise = E(VPWR) - C_load*V^2, fall = E(VPWR), leakage energy of the window removed */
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
            capacitance : 0.002535204;
            rise_capacitance : 0.002535577;
            fall_capacitance : 0.00253483;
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
                        "0.02263588, 0.02848525, 0.04319347, 0.08033122, 0.1759919, 0.425195, 1.076457", \
                        "0.02828294, 0.0339672, 0.04859362, 0.08593324, 0.1819033, 0.4313116, 1.082676", \
                        "0.04235099, 0.04809032, 0.06238955, 0.09956744, 0.1957447, 0.44546, 1.097016", \
                        "0.0664322, 0.07606352, 0.09506643, 0.1323815, 0.2283239, 0.478243, 1.130085", \
                        "0.1053284, 0.1211151, 0.1523673, 0.2068964, 0.3049509, 0.5544908, 1.206492", \
                        "0.1708769, 0.1954975, 0.2456192, 0.3347827, 0.4782073, 0.7321072, 1.383411", \
                        "0.291446, 0.3272591, 0.4027184, 0.5437004, 0.7774746, 1.137741, 1.793647" \
                    );
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.01247961, 0.01493251, 0.02113221, 0.03694545, 0.07795421, 0.1850155, 0.4649319", \
                        "0.01677649, 0.01956743, 0.02582294, 0.04172911, 0.08280502, 0.1898992, 0.4698298", \
                        "0.0224677, 0.02693251, 0.03595481, 0.05286225, 0.09398544, 0.2011182, 0.4810679", \
                        "0.02814111, 0.03524341, 0.04954105, 0.07531346, 0.1199903, 0.2270461, 0.5069809", \
                        "0.02971006, 0.04100567, 0.06373139, 0.1044847, 0.1724147, 0.2872958, 0.5668944", \
                        "0.01556471, 0.03346382, 0.06951066, 0.1341906, 0.24132, 0.4128217, 0.7059388", \
                        "-0.04362567, -0.01571685, 0.04087141, 0.1431151, 0.312907, 0.5827045, 1.007553" \
                    );
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.0177153, 0.02518752, 0.04471388, 0.0958506, 0.2295702, 0.5793, 1.493959", \
                        "0.01773772, 0.02515778, 0.04473493, 0.09586584, 0.2295768, 0.5792949, 1.493958", \
                        "0.02173359, 0.02741396, 0.04492005, 0.0958649, 0.2295691, 0.5792983, 1.493959", \
                        "0.03606941, 0.0421538, 0.05483706, 0.09766373, 0.2295868, 0.5792956, 1.493957", \
                        "0.06025834, 0.06989112, 0.08877802, 0.1236419, 0.2340169, 0.5792988, 1.493958", \
                        "0.09899104, 0.1154684, 0.1472971, 0.2010109, 0.2929961, 0.5867462, 1.493959", \
                        "0.1630446, 0.1884743, 0.2409773, 0.3325014, 0.4733416, 0.7126162, 1.50314" \
                    );
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.006990441, 0.00992726, 0.01770763, 0.038079, 0.09134661, 0.2306466, 0.5949721", \
                        "0.008732995, 0.01102185, 0.01792468, 0.03808058, 0.0913469, 0.2306453, 0.5949757", \
                        "0.01447788, 0.01733163, 0.02325093, 0.0396972, 0.0913434, 0.2306465, 0.5949763", \
                        "0.02467229, 0.02898824, 0.03777916, 0.05422264, 0.09583968, 0.2306596, 0.5949794", \
                        "0.04271672, 0.04955416, 0.06308731, 0.08760661, 0.1301839, 0.2398419, 0.5949752", \
                        "0.07537056, 0.08610767, 0.1074007, 0.1453095, 0.2090862, 0.3159707, 0.6107716", \
                        "0.1359819, 0.1528497, 0.1864377, 0.2459657, 0.3445304, 0.5048462, 0.7731012" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "0.007035543, 0.007175088, 0.007371755, 0.007556391, 0.007669953, 0.007725218, 0.007747566", \
                        "0.006835221, 0.006934723, 0.00712441, 0.007368855, 0.007569054, 0.007680783, 0.007730116", \
                        "0.006722341, 0.00678424, 0.006906975, 0.007129249, 0.007395787, 0.007591917, 0.007693189", \
                        "0.006735085, 0.006755156, 0.006798784, 0.006929639, 0.007164655, 0.007429349, 0.00761206", \
                        "0.006936821, 0.006916857, 0.006895535, 0.006897609, 0.006999885, 0.00721814, 0.007466442", \
                        "0.00763274, 0.007547968, 0.007413487, 0.007250478, 0.007123609, 0.007132002, 0.00730197", \
                        "0.009613253, 0.009392595, 0.009035708, 0.008565116, 0.008037286, 0.007586733, 0.007375459" \
                    );
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2 ("0.0005, 0.00130766, 0.003419952, 0.008944272, 0.02339214, 0.06117796, 0.16");
                    values ( \
                        "-0.0008990898, -0.0008035291, -0.0006844643, -0.0005986521, -0.0005558886, -0.0005379005, -0.000530657", \
                        "-0.001147789, -0.001019239, -0.0008403298, -0.0006813427, -0.0005920186, -0.0005522344, -0.0005360552", \
                        "-0.001383589, -0.001272075, -0.001070572, -0.0008344713, -0.000667302, -0.0005840195, -0.0005486697", \
                        "-0.001514347, -0.001454215, -0.001308597, -0.001058852, -0.0008058412, -0.00064923, -0.0005757042", \
                        "-0.001413331, -0.001416184, -0.001380867, -0.001244841, -0.0009951858, -0.0007618772, -0.0006271894", \
                        "-0.0007699963, -0.0008695979, -0.001004066, -0.001101997, -0.001060219, -0.000875008, -0.0006964976", \
                        "0.001255427, 0.0009963537, 0.0005535281, 2.703654e-06, -0.000460068, -0.0006740191, -0.0006577276" \
                    );
                }
            }
        }
    }
}
