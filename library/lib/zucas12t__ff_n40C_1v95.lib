/* zucas12t__ff_n40C_1v95: written by zucas.char.liberty from ngspice runs (ff models, -40 C, 1.95 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output, an output switches faster than its table says (README, Liberty). */
/* max_capacitance = load at which the slowest transition reaches 1.5 ns; cell_leakage_power = worst state; internal power attached to each pair's true pin. */
library ("zucas12t__ff_n40C_1v95") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("VPWR", 1.95);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.95);
    voltage_map ("VNB", 0);
    lu_table_template ("zucas_delay_6x6") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
        index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    }
    power_lut_template ("zucas_power_6x6") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
        index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    }
    cell ("zucas12t__inv_1") {
        area : 6.624;
        cell_leakage_power : 0.2680915;
        leakage_power () {
            when : "!A";
            value : 0.003820777;
        }
        leakage_power () {
            when : "A";
            value : 0.2680915;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.005175103;
            rise_capacitance : 0.005177538;
            fall_capacitance : 0.005172667;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.3148415;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.146471, 0.24509, 0.442388, 0.837039, 1.62627, 3.2046", \
                        "0.183252, 0.28113, 0.477896, 0.872436, 1.66148, 3.23995", \
                        "0.247161, 0.355096, 0.550425, 0.943707, 1.73239, 3.31071", \
                        "0.33064, 0.481498, 0.698867, 1.089, 1.87536, 3.4526", \
                        "0.438313, 0.646036, 0.950129, 1.38635, 2.16614, 3.73882", \
                        "0.584937, 0.858542, 1.27675, 1.88731, 2.76128, 4.32051");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.137304, 0.229999, 0.414715, 0.784403, 1.52448, 3.00504", \
                        "0.170955, 0.263401, 0.448324, 0.817569, 1.55612, 3.03637", \
                        "0.223212, 0.331303, 0.515612, 0.884985, 1.62329, 3.10009", \
                        "0.28129, 0.433468, 0.651899, 1.02004, 1.75838, 3.23526", \
                        "0.336538, 0.546543, 0.853791, 1.29299, 2.02891, 3.50519", \
                        "0.37471, 0.653646, 1.07694, 1.69445, 2.57517, 4.04666");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.156983, 0.304438, 0.600045, 1.19102, 2.37364, 4.73852", \
                        "0.169729, 0.305715, 0.599982, 1.19127, 2.37343, 4.73821", \
                        "0.218076, 0.332309, 0.60292, 1.19124, 2.37328, 4.73716", \
                        "0.313866, 0.429744, 0.657548, 1.19733, 2.37349, 4.73734", \
                        "0.459567, 0.619747, 0.852848, 1.30785, 2.38606, 4.73753", \
                        "0.688963, 0.908309, 1.23138, 1.69919, 2.60901, 4.76287");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.129428, 0.250728, 0.494294, 0.980961, 1.95527, 3.90378", \
                        "0.142331, 0.252315, 0.494312, 0.980919, 1.95527, 3.90341", \
                        "0.190252, 0.280563, 0.498289, 0.980967, 1.95555, 3.90284", \
                        "0.274005, 0.377403, 0.557041, 0.990187, 1.95552, 3.90417", \
                        "0.399719, 0.543196, 0.752117, 1.10995, 1.97384, 3.90415", \
                        "0.608115, 0.792475, 1.08162, 1.50121, 2.21605, 3.94263");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.1139719, 0.2091424, 0.3996003, 0.7798723, 1.540422, 3.061336", \
                        "0.1145123, 0.2094465, 0.3993843, 0.7799918, 1.540414, 3.061371", \
                        "0.1170659, 0.2110399, 0.4003985, 0.7803046, 1.540759, 3.06127", \
                        "0.1246869, 0.2166723, 0.4041273, 0.7823539, 1.541709, 3.062159", \
                        "0.1437599, 0.2323539, 0.4158999, 0.7903229, 1.546232, 3.064634", \
                        "0.1877288, 0.27091, 0.4477011, 0.8143638, 1.562682, 3.074634");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.09835724, -0.1930061, -0.3828681, -0.7629697, -1.523334, -3.044294", \
                        "-0.09879563, -0.1933519, -0.3830754, -0.7630544, -1.523481, -3.04426", \
                        "-0.09883204, -0.1935912, -0.3833131, -0.7632082, -1.523426, -3.044409", \
                        "-0.097235, -0.1929346, -0.3831373, -0.7632108, -1.523485, -3.044281", \
                        "-0.08985081, -0.1890713, -0.381093, -0.7622023, -1.523001, -3.044058", \
                        "-0.05944173, -0.1734234, -0.3726981, -0.7573842, -1.520321, -3.042583");
                }
            }
        }
    }
    cell ("zucas12t__dcvs_and2_1") {
        area : 24.288;
        cell_leakage_power : 0.1891322;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.1773353;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.1773417;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.1891322;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.1849288;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : input;
            capacitance : 0.004210756;
            rise_capacitance : 0.004212954;
            fall_capacitance : 0.004208559;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002621577;
            rise_capacitance : 0.002619826;
            fall_capacitance : 0.002623328;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004121513;
            rise_capacitance : 0.004141754;
            fall_capacitance : 0.004101272;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.002826659;
            rise_capacitance : 0.002824062;
            fall_capacitance : 0.002829256;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.1789871;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.465207, 0.828242, 1.55521, 3.00957, 5.91964, 11.74", \
                        "0.503986, 0.863981, 1.58906, 3.04253, 5.95076, 11.7697", \
                        "0.585445, 0.943086, 1.66163, 3.11077, 6.01709, 11.829", \
                        "0.729567, 1.10588, 1.82139, 3.25687, 6.15395, 11.9652", \
                        "0.96876, 1.38979, 2.14652, 3.57802, 6.44757, 12.2411", \
                        "1.37051, 1.86073, 2.70971, 4.22766, 7.09135, 12.8288");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.141092, 0.230746, 0.41148, 0.774526, 1.50113, 2.95564", \
                        "0.181984, 0.268152, 0.446779, 0.808175, 1.53338, 2.98609", \
                        "0.262253, 0.350619, 0.521957, 0.878602, 1.60149, 3.05372", \
                        "0.391307, 0.507926, 0.687655, 1.02951, 1.74272, 3.19012", \
                        "0.609726, 0.760675, 0.998701, 1.36165, 2.04434, 3.47037", \
                        "0.996659, 1.19063, 1.49878, 1.98002, 2.70955, 4.07351");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.320948, 0.606306, 1.17717, 2.31902, 4.6023, 9.16908", \
                        "0.32102, 0.606354, 1.17715, 2.31894, 4.60216, 9.1691", \
                        "0.321401, 0.606464, 1.17724, 2.31895, 4.60225, 9.16937", \
                        "0.324879, 0.607284, 1.17736, 2.31896, 4.60222, 9.16904", \
                        "0.334577, 0.614456, 1.1792, 2.31907, 4.60276, 9.1698", \
                        "0.353351, 0.633599, 1.19359, 2.32305, 4.6031, 9.17001");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.202964, 0.372662, 0.714679, 1.39792, 2.76475, 5.49661", \
                        "0.219755, 0.375903, 0.713994, 1.39798, 2.76378, 5.49801", \
                        "0.278341, 0.41283, 0.722542, 1.39693, 2.76374, 5.49828", \
                        "0.411171, 0.533077, 0.799665, 1.41596, 2.76381, 5.49551", \
                        "0.64392, 0.796182, 1.04314, 1.57378, 2.80303, 5.49652", \
                        "1.03228, 1.25296, 1.56572, 2.06326, 3.12203, 5.5786");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.465207, 0.828242, 1.55521, 3.00957, 5.91964, 11.74", \
                        "0.503986, 0.863981, 1.58906, 3.04253, 5.95076, 11.7697", \
                        "0.585445, 0.943086, 1.66163, 3.11077, 6.01709, 11.829", \
                        "0.729567, 1.10588, 1.82139, 3.25687, 6.15395, 11.9652", \
                        "0.96876, 1.38979, 2.14652, 3.57802, 6.44757, 12.2411", \
                        "1.37051, 1.86073, 2.70971, 4.22766, 7.09135, 12.8288");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.141092, 0.230746, 0.41148, 0.774526, 1.50113, 2.95564", \
                        "0.181984, 0.268152, 0.446779, 0.808175, 1.53338, 2.98609", \
                        "0.262253, 0.350619, 0.521957, 0.878602, 1.60149, 3.05372", \
                        "0.391307, 0.507926, 0.687655, 1.02951, 1.74272, 3.19012", \
                        "0.609726, 0.760675, 0.998701, 1.36165, 2.04434, 3.47037", \
                        "0.996659, 1.19063, 1.49878, 1.98002, 2.70955, 4.07351");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.320948, 0.606306, 1.17717, 2.31902, 4.6023, 9.16908", \
                        "0.32102, 0.606354, 1.17715, 2.31894, 4.60216, 9.1691", \
                        "0.321401, 0.606464, 1.17724, 2.31895, 4.60225, 9.16937", \
                        "0.324879, 0.607284, 1.17736, 2.31896, 4.60222, 9.16904", \
                        "0.334577, 0.614456, 1.1792, 2.31907, 4.60276, 9.1698", \
                        "0.353351, 0.633599, 1.19359, 2.32305, 4.6031, 9.17001");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.202964, 0.372662, 0.714679, 1.39792, 2.76475, 5.49661", \
                        "0.219755, 0.375903, 0.713994, 1.39798, 2.76378, 5.49801", \
                        "0.278341, 0.41283, 0.722542, 1.39693, 2.76374, 5.49828", \
                        "0.411171, 0.533077, 0.799665, 1.41596, 2.76381, 5.49551", \
                        "0.64392, 0.796182, 1.04314, 1.57378, 2.80303, 5.49652", \
                        "1.03228, 1.25296, 1.56572, 2.06326, 3.12203, 5.5786");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.464861, 0.82869, 1.55618, 3.01112, 5.92152, 11.7424", \
                        "0.495577, 0.858095, 1.58487, 3.03957, 5.94939, 11.7699", \
                        "0.558789, 0.920998, 1.64475, 3.09741, 6.00622, 11.8256", \
                        "0.673002, 1.04803, 1.77209, 3.21815, 6.12226, 11.9395", \
                        "0.861114, 1.27314, 2.0265, 3.4744, 6.36522, 12.1725", \
                        "1.17304, 1.64286, 2.47307, 3.9834, 6.87919, 12.659");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139595, 0.228151, 0.406762, 0.765622, 1.48304, 2.92095", \
                        "0.180545, 0.265596, 0.442141, 0.799186, 1.51585, 2.95289", \
                        "0.260247, 0.348166, 0.517306, 0.869856, 1.58429, 3.01995", \
                        "0.387717, 0.504312, 0.683166, 1.0207, 1.72583, 3.15599", \
                        "0.602772, 0.753912, 0.99182, 1.3531, 2.02722, 3.43687", \
                        "0.98316, 1.17701, 1.48559, 1.96654, 2.69287, 4.04017");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.320953, 0.606312, 1.17716, 2.31899, 4.60225, 9.16904", \
                        "0.321044, 0.606377, 1.17721, 2.319, 4.60216, 9.16912", \
                        "0.321413, 0.606473, 1.17727, 2.31884, 4.60231, 9.16944", \
                        "0.325086, 0.607318, 1.17745, 2.31918, 4.60279, 9.1694", \
                        "0.333244, 0.614608, 1.17919, 2.31937, 4.60292, 9.17041", \
                        "0.347828, 0.63005, 1.19352, 2.32312, 4.6037, 9.1708");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.191797, 0.352851, 0.67782, 1.32798, 2.62747, 5.22714", \
                        "0.209217, 0.356545, 0.677525, 1.32738, 2.62654, 5.22659", \
                        "0.268844, 0.394112, 0.686302, 1.32667, 2.62647, 5.22601", \
                        "0.403455, 0.516118, 0.76423, 1.34541, 2.62545, 5.22496", \
                        "0.637523, 0.781212, 1.0106, 1.50453, 2.66492, 5.22208", \
                        "1.02699, 1.23842, 1.53592, 1.99971, 2.98578, 5.30355");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.464861, 0.82869, 1.55618, 3.01112, 5.92152, 11.7424", \
                        "0.495577, 0.858095, 1.58487, 3.03957, 5.94939, 11.7699", \
                        "0.558789, 0.920998, 1.64475, 3.09741, 6.00622, 11.8256", \
                        "0.673002, 1.04803, 1.77209, 3.21815, 6.12226, 11.9395", \
                        "0.861114, 1.27314, 2.0265, 3.4744, 6.36522, 12.1725", \
                        "1.17304, 1.64286, 2.47307, 3.9834, 6.87919, 12.659");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139595, 0.228151, 0.406762, 0.765622, 1.48304, 2.92095", \
                        "0.180545, 0.265596, 0.442141, 0.799186, 1.51585, 2.95289", \
                        "0.260247, 0.348166, 0.517306, 0.869856, 1.58429, 3.01995", \
                        "0.387717, 0.504312, 0.683166, 1.0207, 1.72583, 3.15599", \
                        "0.602772, 0.753912, 0.99182, 1.3531, 2.02722, 3.43687", \
                        "0.98316, 1.17701, 1.48559, 1.96654, 2.69287, 4.04017");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.320953, 0.606312, 1.17716, 2.31899, 4.60225, 9.16904", \
                        "0.321044, 0.606377, 1.17721, 2.319, 4.60216, 9.16912", \
                        "0.321413, 0.606473, 1.17727, 2.31884, 4.60231, 9.16944", \
                        "0.325086, 0.607318, 1.17745, 2.31918, 4.60279, 9.1694", \
                        "0.333244, 0.614608, 1.17919, 2.31937, 4.60292, 9.17041", \
                        "0.347828, 0.63005, 1.19352, 2.32312, 4.6037, 9.1708");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.191797, 0.352851, 0.67782, 1.32798, 2.62747, 5.22714", \
                        "0.209217, 0.356545, 0.677525, 1.32738, 2.62654, 5.22659", \
                        "0.268844, 0.394112, 0.686302, 1.32667, 2.62647, 5.22601", \
                        "0.403455, 0.516118, 0.76423, 1.34541, 2.62545, 5.22496", \
                        "0.637523, 0.781212, 1.0106, 1.50453, 2.66492, 5.22208", \
                        "1.02699, 1.23842, 1.53592, 1.99971, 2.98578, 5.30355");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08840078, 0.1472081, 0.2656892, 0.5031488, 0.9780686, 1.928147", \
                        "0.09326391, 0.1500703, 0.2672174, 0.5039413, 0.9787263, 1.92868", \
                        "0.1072307, 0.1607516, 0.2735939, 0.5073221, 0.9803515, 1.92964", \
                        "0.1349823, 0.189368, 0.2959249, 0.5207286, 0.9876466, 1.933698", \
                        "0.1845611, 0.2447315, 0.3537368, 0.5663496, 1.015027, 1.948124", \
                        "0.2726387, 0.3432621, 0.4642698, 0.682531, 1.107271, 2.003631");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09345002, 0.1551925, 0.278896, 0.5262543, 1.020636, 2.009239", \
                        "0.09776686, 0.1575153, 0.2800417, 0.5267362, 1.021184, 2.009555", \
                        "0.111599, 0.1677587, 0.2858982, 0.5298015, 1.02248, 2.010558", \
                        "0.1401544, 0.1966413, 0.3079992, 0.5428335, 1.029389, 2.013907", \
                        "0.1915143, 0.2538716, 0.3668666, 0.5886372, 1.056784, 2.028705", \
                        "0.2829423, 0.3560743, 0.4813417, 0.7073738, 1.150015, 2.08474");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08808278, 0.1471443, 0.2657773, 0.5033812, 0.9783382, 1.928449", \
                        "0.09113145, 0.1488719, 0.266581, 0.5036226, 0.9787246, 1.928379", \
                        "0.1007189, 0.156044, 0.2707675, 0.5056345, 0.9792955, 1.928894", \
                        "0.121442, 0.1763176, 0.2862164, 0.5147517, 0.9839499, 1.931514", \
                        "0.1598833, 0.2182118, 0.3277574, 0.5467113, 1.002779, 1.940538", \
                        "0.2294535, 0.2949697, 0.4118892, 0.6307654, 1.067831, 1.978796");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09906653, 0.1594467, 0.2809596, 0.524342, 1.010485, 1.9842", \
                        "0.1036661, 0.1619764, 0.2821034, 0.5245088, 1.010826, 1.984214", \
                        "0.1175951, 0.172312, 0.2879298, 0.5274071, 1.011895, 1.984589", \
                        "0.1460196, 0.201007, 0.3097176, 0.5399207, 1.018081, 1.986785", \
                        "0.1969954, 0.2576026, 0.3678287, 0.5845841, 1.043878, 1.999487", \
                        "0.287577, 0.3584967, 0.4806392, 0.7014288, 1.13434, 2.051817");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.2047373;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.476472, 0.849279, 1.59429, 3.08434, 6.06381, 12.023", \
                        "0.515013, 0.884807, 1.62837, 3.11715, 6.09564, 12.0537", \
                        "0.598108, 0.964634, 1.70155, 3.18639, 6.16272, 12.1207", \
                        "0.748966, 1.13177, 1.86398, 3.33518, 6.30293, 12.2559", \
                        "1.00247, 1.4296, 2.19885, 3.66278, 6.60227, 12.535", \
                        "1.43015, 1.92869, 2.79018, 4.33281, 7.26037, 13.1364");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139553, 0.227843, 0.40604, 0.763398, 1.4796, 2.91262", \
                        "0.179435, 0.264256, 0.440351, 0.796577, 1.5109, 2.94222", \
                        "0.256316, 0.344822, 0.513581, 0.865232, 1.5775, 3.00183", \
                        "0.378784, 0.495342, 0.675489, 1.012, 1.7149, 3.13783", \
                        "0.584325, 0.735144, 0.972977, 1.3368, 2.00902, 3.41442", \
                        "0.945945, 1.13965, 1.44743, 1.92814, 2.6593, 4.00329");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.324032, 0.613065, 1.19146, 2.34841, 4.66208, 9.29019", \
                        "0.324154, 0.613225, 1.19156, 2.34834, 4.66213, 9.29047", \
                        "0.324587, 0.613384, 1.19162, 2.34857, 4.66241, 9.29004", \
                        "0.328208, 0.614303, 1.19192, 2.34851, 4.66249, 9.29012", \
                        "0.34014, 0.622183, 1.19379, 2.34904, 4.66236, 9.29069", \
                        "0.361597, 0.645342, 1.21019, 2.35304, 4.66311, 9.29037");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.18844, 0.345381, 0.662392, 1.29584, 2.56323, 5.10019", \
                        "0.205688, 0.349245, 0.66222, 1.29588, 2.5636, 5.09843", \
                        "0.26414, 0.386629, 0.67169, 1.29617, 2.56432, 5.09791", \
                        "0.391341, 0.505805, 0.748898, 1.31645, 2.56383, 5.09954", \
                        "0.612854, 0.757288, 0.989192, 1.47387, 2.60558, 5.09879", \
                        "0.983716, 1.19285, 1.48892, 1.9567, 2.92389, 5.18385");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.476472, 0.849279, 1.59429, 3.08434, 6.06381, 12.023", \
                        "0.515013, 0.884807, 1.62837, 3.11715, 6.09564, 12.0537", \
                        "0.598108, 0.964634, 1.70155, 3.18639, 6.16272, 12.1207", \
                        "0.748966, 1.13177, 1.86398, 3.33518, 6.30293, 12.2559", \
                        "1.00247, 1.4296, 2.19885, 3.66278, 6.60227, 12.535", \
                        "1.43015, 1.92869, 2.79018, 4.33281, 7.26037, 13.1364");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139553, 0.227843, 0.40604, 0.763398, 1.4796, 2.91262", \
                        "0.179435, 0.264256, 0.440351, 0.796577, 1.5109, 2.94222", \
                        "0.256316, 0.344822, 0.513581, 0.865232, 1.5775, 3.00183", \
                        "0.378784, 0.495342, 0.675489, 1.012, 1.7149, 3.13783", \
                        "0.584325, 0.735144, 0.972977, 1.3368, 2.00902, 3.41442", \
                        "0.945945, 1.13965, 1.44743, 1.92814, 2.6593, 4.00329");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.324032, 0.613065, 1.19146, 2.34841, 4.66208, 9.29019", \
                        "0.324154, 0.613225, 1.19156, 2.34834, 4.66213, 9.29047", \
                        "0.324587, 0.613384, 1.19162, 2.34857, 4.66241, 9.29004", \
                        "0.328208, 0.614303, 1.19192, 2.34851, 4.66249, 9.29012", \
                        "0.34014, 0.622183, 1.19379, 2.34904, 4.66236, 9.29069", \
                        "0.361597, 0.645342, 1.21019, 2.35304, 4.66311, 9.29037");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.18844, 0.345381, 0.662392, 1.29584, 2.56323, 5.10019", \
                        "0.205688, 0.349245, 0.66222, 1.29588, 2.5636, 5.09843", \
                        "0.26414, 0.386629, 0.67169, 1.29617, 2.56432, 5.09791", \
                        "0.391341, 0.505805, 0.748898, 1.31645, 2.56383, 5.09954", \
                        "0.612854, 0.757288, 0.989192, 1.47387, 2.60558, 5.09879", \
                        "0.983716, 1.19285, 1.48892, 1.9567, 2.92389, 5.18385");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.485015, 0.850728, 1.58257, 3.04698, 5.97409, 11.8334", \
                        "0.524101, 0.886669, 1.61668, 3.0794, 6.00617, 11.8647", \
                        "0.607438, 0.966698, 1.68984, 3.14837, 6.07345, 11.9307", \
                        "0.757968, 1.13368, 1.85174, 3.29622, 6.21228, 12.0631", \
                        "1.01012, 1.43018, 2.18563, 3.62174, 6.50868, 12.3387", \
                        "1.43434, 1.92506, 2.77353, 4.28918, 7.16165, 12.9335");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139183, 0.228254, 0.406938, 0.764628, 1.48108, 2.91474", \
                        "0.171301, 0.258772, 0.436513, 0.793994, 1.50933, 2.94267", \
                        "0.231571, 0.323518, 0.49786, 0.852948, 1.56785, 2.99956", \
                        "0.330772, 0.442596, 0.627841, 0.976081, 1.68561, 3.11442", \
                        "0.492455, 0.637185, 0.864428, 1.23644, 1.93259, 3.35202", \
                        "0.767469, 0.954631, 1.2496, 1.70811, 2.45374, 3.8449");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334759, 0.620989, 1.19356, 2.33891, 4.62912, 9.20953", \
                        "0.334835, 0.621083, 1.1937, 2.33885, 4.62922, 9.21035", \
                        "0.335208, 0.621222, 1.19387, 2.33912, 4.62964, 9.20974", \
                        "0.338593, 0.622078, 1.194, 2.33936, 4.62961, 9.20969", \
                        "0.350051, 0.630024, 1.19609, 2.33967, 4.62984, 9.21112", \
                        "0.371437, 0.653243, 1.21299, 2.3442, 4.63096, 9.21092");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.188382, 0.345569, 0.662446, 1.29604, 2.5636, 5.10036", \
                        "0.198998, 0.348129, 0.662196, 1.29571, 2.56355, 5.09832", \
                        "0.239688, 0.372008, 0.667987, 1.29567, 2.56363, 5.09734", \
                        "0.334899, 0.456431, 0.718212, 1.3081, 2.56223, 5.0983", \
                        "0.504887, 0.644092, 0.890259, 1.41149, 2.58856, 5.09614", \
                        "0.791821, 0.976225, 1.26168, 1.75736, 2.79754, 5.15027");
                }
            }
            timing () {
                related_pin : "B_N";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.485015, 0.850728, 1.58257, 3.04698, 5.97409, 11.8334", \
                        "0.524101, 0.886669, 1.61668, 3.0794, 6.00617, 11.8647", \
                        "0.607438, 0.966698, 1.68984, 3.14837, 6.07345, 11.9307", \
                        "0.757968, 1.13368, 1.85174, 3.29622, 6.21228, 12.0631", \
                        "1.01012, 1.43018, 2.18563, 3.62174, 6.50868, 12.3387", \
                        "1.43434, 1.92506, 2.77353, 4.28918, 7.16165, 12.9335");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.139183, 0.228254, 0.406938, 0.764628, 1.48108, 2.91474", \
                        "0.171301, 0.258772, 0.436513, 0.793994, 1.50933, 2.94267", \
                        "0.231571, 0.323518, 0.49786, 0.852948, 1.56785, 2.99956", \
                        "0.330772, 0.442596, 0.627841, 0.976081, 1.68561, 3.11442", \
                        "0.492455, 0.637185, 0.864428, 1.23644, 1.93259, 3.35202", \
                        "0.767469, 0.954631, 1.2496, 1.70811, 2.45374, 3.8449");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334759, 0.620989, 1.19356, 2.33891, 4.62912, 9.20953", \
                        "0.334835, 0.621083, 1.1937, 2.33885, 4.62922, 9.21035", \
                        "0.335208, 0.621222, 1.19387, 2.33912, 4.62964, 9.20974", \
                        "0.338593, 0.622078, 1.194, 2.33936, 4.62961, 9.20969", \
                        "0.350051, 0.630024, 1.19609, 2.33967, 4.62984, 9.21112", \
                        "0.371437, 0.653243, 1.21299, 2.3442, 4.63096, 9.21092");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.188382, 0.345569, 0.662446, 1.29604, 2.5636, 5.10036", \
                        "0.198998, 0.348129, 0.662196, 1.29571, 2.56355, 5.09832", \
                        "0.239688, 0.372008, 0.667987, 1.29567, 2.56363, 5.09734", \
                        "0.334899, 0.456431, 0.718212, 1.3081, 2.56223, 5.0983", \
                        "0.504887, 0.644092, 0.890259, 1.41149, 2.58856, 5.09614", \
                        "0.791821, 0.976225, 1.26168, 1.75736, 2.79754, 5.15027");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09345002, 0.1551925, 0.278896, 0.5262543, 1.020636, 2.009239", \
                        "0.09776686, 0.1575153, 0.2800417, 0.5267362, 1.021184, 2.009555", \
                        "0.111599, 0.1677587, 0.2858982, 0.5298015, 1.02248, 2.010558", \
                        "0.1401544, 0.1966413, 0.3079992, 0.5428335, 1.029389, 2.013907", \
                        "0.1915143, 0.2538716, 0.3668666, 0.5886372, 1.056784, 2.028705", \
                        "0.2829423, 0.3560743, 0.4813417, 0.7073738, 1.150015, 2.08474");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08840078, 0.1472081, 0.2656892, 0.5031488, 0.9780686, 1.928147", \
                        "0.09326391, 0.1500703, 0.2672174, 0.5039413, 0.9787263, 1.92868", \
                        "0.1072307, 0.1607516, 0.2735939, 0.5073221, 0.9803515, 1.92964", \
                        "0.1349823, 0.189368, 0.2959249, 0.5207286, 0.9876466, 1.933698", \
                        "0.1845611, 0.2447315, 0.3537368, 0.5663496, 1.015027, 1.948124", \
                        "0.2726387, 0.3432621, 0.4642698, 0.682531, 1.107271, 2.003631");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09906653, 0.1594467, 0.2809596, 0.524342, 1.010485, 1.9842", \
                        "0.1036661, 0.1619764, 0.2821034, 0.5245088, 1.010826, 1.984214", \
                        "0.1175951, 0.172312, 0.2879298, 0.5274071, 1.011895, 1.984589", \
                        "0.1460196, 0.201007, 0.3097176, 0.5399207, 1.018081, 1.986785", \
                        "0.1969954, 0.2576026, 0.3678287, 0.5845841, 1.043878, 1.999487", \
                        "0.287577, 0.3584967, 0.4806392, 0.7014288, 1.13434, 2.051817");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08808278, 0.1471443, 0.2657773, 0.5033812, 0.9783382, 1.928449", \
                        "0.09113145, 0.1488719, 0.266581, 0.5036226, 0.9787246, 1.928379", \
                        "0.1007189, 0.156044, 0.2707675, 0.5056345, 0.9792955, 1.928894", \
                        "0.121442, 0.1763176, 0.2862164, 0.5147517, 0.9839499, 1.931514", \
                        "0.1598833, 0.2182118, 0.3277574, 0.5467113, 1.002779, 1.940538", \
                        "0.2294535, 0.2949697, 0.4118892, 0.6307654, 1.067831, 1.978796");
                }
            }
        }
    }
    cell ("zucas12t__tap_1") {
        area : 2.208;
        cell_leakage_power : 0;
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
    }
}
