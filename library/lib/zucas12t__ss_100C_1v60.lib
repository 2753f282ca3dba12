/* zucas12t__ss_100C_1v60: written by zucas.char.liberty from ngspice runs (ss models, 100 C, 1.6 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output a rising output is faster than its table (README, Liberty). */
/* max_capacitance = load at which the slowest transition reaches 1.5 ns; cell_leakage_power = worst state; internal power attached to each pair's true pin. */
library ("zucas12t__ss_100C_1v60") {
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
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 3.64376;
        leakage_power () {
            when : "!A";
            value : 0.00924254;
        }
        leakage_power () {
            when : "A";
            value : 3.64376;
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
            capacitance : 0.005050697;
            rise_capacitance : 0.005052775;
            fall_capacitance : 0.005048619;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.2282694;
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
                        "0.199878, 0.340602, 0.621635, 1.18449, 2.30985, 4.56037", \
                        "0.241241, 0.381958, 0.66311, 1.22548, 2.35081, 4.60139", \
                        "0.324412, 0.465114, 0.746125, 1.30812, 2.43303, 4.68379", \
                        "0.4519, 0.631172, 0.912827, 1.47438, 2.5985, 4.84842", \
                        "0.612755, 0.881283, 1.24447, 1.80824, 2.93084, 5.17937", \
                        "0.795871, 1.19589, 1.73985, 2.47101, 3.59904, 5.84382");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.248603, 0.43154, 0.796248, 1.5247, 2.98445, 5.90405", \
                        "0.290713, 0.473956, 0.839166, 1.56827, 3.02498, 5.94311", \
                        "0.376173, 0.559235, 0.924665, 1.65443, 3.11227, 6.02439", \
                        "0.534029, 0.731546, 1.09629, 1.82612, 3.28491, 6.20025", \
                        "0.760789, 1.04362, 1.44235, 2.17047, 3.62901, 6.54599", \
                        "1.07929, 1.48957, 2.06256, 2.86395, 4.31881, 7.23478");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.222965, 0.431374, 0.848025, 1.68126, 3.34785, 6.68079", \
                        "0.225605, 0.431349, 0.84794, 1.6812, 3.34797, 6.68099", \
                        "0.257683, 0.438122, 0.848037, 1.6813, 3.34785, 6.68106", \
                        "0.361231, 0.505595, 0.863143, 1.68132, 3.34775, 6.68089", \
                        "0.546512, 0.713791, 1.00149, 1.71367, 3.34791, 6.68121", \
                        "0.836506, 1.08102, 1.41883, 1.99309, 3.41392, 6.68055");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.258984, 0.502083, 0.988482, 1.96105, 3.90611, 7.79654", \
                        "0.258962, 0.502094, 0.988382, 1.96111, 3.90642, 7.79676", \
                        "0.27427, 0.502189, 0.988463, 1.96088, 3.90637, 7.79713", \
                        "0.351767, 0.537787, 0.98929, 1.96112, 3.90645, 7.79711", \
                        "0.51826, 0.69792, 1.06521, 1.96325, 3.90619, 7.7966", \
                        "0.776091, 1.02809, 1.39043, 2.12034, 3.91152, 7.79709");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07710395, 0.1411366, 0.2692943, 0.5252639, 1.037322, 2.061242", \
                        "0.07700178, 0.1411135, 0.2690767, 0.525316, 1.037301, 2.061248", \
                        "0.07702283, 0.1411007, 0.2691266, 0.5249685, 1.037279, 2.061251", \
                        "0.07763074, 0.1414177, 0.2693135, 0.5251737, 1.037134, 2.061323", \
                        "0.07985098, 0.1429151, 0.2702142, 0.5257425, 1.037243, 2.061006", \
                        "0.08591464, 0.1476128, 0.2734959, 0.5278256, 1.038609, 2.06144");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.06518118, -0.1289083, -0.2566864, -0.5124378, -1.024046, -2.047324", \
                        "-0.06551258, -0.1291291, -0.2568114, -0.512504, -1.024081, -2.047306", \
                        "-0.06584179, -0.1294138, -0.2570062, -0.5126134, -1.024153, -2.047375", \
                        "-0.06581696, -0.1295789, -0.2571918, -0.5127468, -1.024217, -2.047405", \
                        "-0.06468507, -0.1290307, -0.2570231, -0.5127332, -1.024229, -2.047411", \
                        "-0.06072955, -0.1263492, -0.2554266, -0.5118948, -1.023809, -2.047194");
                }
            }
        }
    }
    cell ("zucas12t__dcvs_and2_1") {
        area : 24.288;
        cell_leakage_power : 2.902121;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 2.881881;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 2.886521;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 2.897001;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 2.902121;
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
            capacitance : 0.003917428;
            rise_capacitance : 0.003920112;
            fall_capacitance : 0.003914744;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.003148662;
            rise_capacitance : 0.0031465;
            fall_capacitance : 0.003150825;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004035197;
            rise_capacitance : 0.004067725;
            fall_capacitance : 0.004002669;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.003344169;
            rise_capacitance : 0.003341444;
            fall_capacitance : 0.003346894;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.14768;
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
                        "0.949705, 1.71231, 3.23595, 6.28166, 12.3739, 24.5613", \
                        "0.990741, 1.75224, 3.27582, 6.32215, 12.4133, 24.5993", \
                        "1.08261, 1.83767, 3.35788, 6.40308, 12.4946, 24.6735", \
                        "1.2888, 2.02616, 3.53224, 6.56946, 12.6578, 24.8398", \
                        "1.71864, 2.44331, 3.91399, 6.92179, 12.9928, 25.1672", \
                        "2.52278, 3.29963, 4.75268, 7.69001, 13.7011, 25.8397");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.199045, 0.329878, 0.591332, 1.11408, 2.16093, 4.25775", \
                        "0.245667, 0.374912, 0.635701, 1.1582, 2.20205, 4.29747", \
                        "0.345123, 0.468686, 0.725902, 1.24681, 2.29178, 4.38319", \
                        "0.535972, 0.668906, 0.914208, 1.42751, 2.46897, 4.56025", \
                        "0.864158, 1.0431, 1.31589, 1.80486, 2.83055, 4.9134", \
                        "1.45578, 1.68857, 2.05625, 2.60936, 3.58636, 5.63709");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.55021, 1.03319, 1.99953, 3.9325, 7.79859, 15.5303", \
                        "0.550314, 1.03329, 1.99965, 3.93253, 7.79842, 15.53", \
                        "0.550436, 1.03345, 1.99975, 3.93251, 7.79844, 15.5303", \
                        "0.550689, 1.0336, 1.9999, 3.93268, 7.79848, 15.5306", \
                        "0.552702, 1.03405, 2.00008, 3.93279, 7.79856, 15.5307", \
                        "0.568556, 1.03904, 2.00104, 3.93315, 7.79901, 15.5308");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.262077, 0.480462, 0.916781, 1.78905, 3.53363, 7.02276", \
                        "0.264408, 0.479898, 0.916352, 1.78891, 3.5331, 7.02303", \
                        "0.295616, 0.487655, 0.915646, 1.78857, 3.53372, 7.02316", \
                        "0.402086, 0.555878, 0.934773, 1.78799, 3.533, 7.02233", \
                        "0.639923, 0.775583, 1.07745, 1.82945, 3.5321, 7.02252", \
                        "1.04691, 1.24223, 1.52279, 2.12126, 3.61965, 7.02126");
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
                        "0.949705, 1.71231, 3.23595, 6.28166, 12.3739, 24.5613", \
                        "0.990741, 1.75224, 3.27582, 6.32215, 12.4133, 24.5993", \
                        "1.08261, 1.83767, 3.35788, 6.40308, 12.4946, 24.6735", \
                        "1.2888, 2.02616, 3.53224, 6.56946, 12.6578, 24.8398", \
                        "1.71864, 2.44331, 3.91399, 6.92179, 12.9928, 25.1672", \
                        "2.52278, 3.29963, 4.75268, 7.69001, 13.7011, 25.8397");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.199045, 0.329878, 0.591332, 1.11408, 2.16093, 4.25775", \
                        "0.245667, 0.374912, 0.635701, 1.1582, 2.20205, 4.29747", \
                        "0.345123, 0.468686, 0.725902, 1.24681, 2.29178, 4.38319", \
                        "0.535972, 0.668906, 0.914208, 1.42751, 2.46897, 4.56025", \
                        "0.864158, 1.0431, 1.31589, 1.80486, 2.83055, 4.9134", \
                        "1.45578, 1.68857, 2.05625, 2.60936, 3.58636, 5.63709");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.55021, 1.03319, 1.99953, 3.9325, 7.79859, 15.5303", \
                        "0.550314, 1.03329, 1.99965, 3.93253, 7.79842, 15.53", \
                        "0.550436, 1.03345, 1.99975, 3.93251, 7.79844, 15.5303", \
                        "0.550689, 1.0336, 1.9999, 3.93268, 7.79848, 15.5306", \
                        "0.552702, 1.03405, 2.00008, 3.93279, 7.79856, 15.5307", \
                        "0.568556, 1.03904, 2.00104, 3.93315, 7.79901, 15.5308");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.262077, 0.480462, 0.916781, 1.78905, 3.53363, 7.02276", \
                        "0.264408, 0.479898, 0.916352, 1.78891, 3.5331, 7.02303", \
                        "0.295616, 0.487655, 0.915646, 1.78857, 3.53372, 7.02316", \
                        "0.402086, 0.555878, 0.934773, 1.78799, 3.533, 7.02233", \
                        "0.639923, 0.775583, 1.07745, 1.82945, 3.5321, 7.02252", \
                        "1.04691, 1.24223, 1.52279, 2.12126, 3.61965, 7.02126");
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
                        "0.958311, 1.72123, 3.24563, 6.2937, 12.3873, 24.5732", \
                        "0.992167, 1.75487, 3.27935, 6.32668, 12.419, 24.6048", \
                        "1.06731, 1.82613, 3.34887, 6.39585, 12.4895, 24.6745", \
                        "1.23428, 1.98201, 3.49554, 6.53765, 12.6294, 24.8143", \
                        "1.57689, 2.32169, 3.81314, 6.83545, 12.9158, 25.0961", \
                        "2.21308, 3.00528, 4.4976, 7.47642, 13.516, 25.6725");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.19657, 0.325762, 0.584092, 1.10006, 2.13423, 4.2063", \
                        "0.243311, 0.370881, 0.628511, 1.14479, 2.17685, 4.2471", \
                        "0.342933, 0.464826, 0.718848, 1.2335, 2.26578, 4.33211", \
                        "0.532906, 0.665336, 0.907418, 1.41446, 2.44348, 4.50937", \
                        "0.859477, 1.03796, 1.30946, 1.79223, 2.80536, 4.86322", \
                        "1.44834, 1.68062, 2.04696, 2.59734, 3.56195, 5.58775");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.550194, 1.0332, 1.99956, 3.93248, 7.79852, 15.5302", \
                        "0.55031, 1.0333, 1.9996, 3.93246, 7.79837, 15.53", \
                        "0.550462, 1.03342, 1.99971, 3.93245, 7.79836, 15.5303", \
                        "0.550765, 1.0336, 1.9998, 3.93262, 7.79847, 15.5305", \
                        "0.554233, 1.03423, 2.00007, 3.93291, 7.79882, 15.5302", \
                        "0.5728, 1.04313, 2.00133, 3.9332, 7.79903, 15.5308");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.251103, 0.462195, 0.884112, 1.72769, 3.41499, 6.78943", \
                        "0.254133, 0.461935, 0.883795, 1.72757, 3.41488, 6.78882", \
                        "0.286331, 0.470527, 0.883619, 1.72743, 3.4151, 6.78949", \
                        "0.39463, 0.540287, 0.903904, 1.72705, 3.4141, 6.78953", \
                        "0.634485, 0.763116, 1.04877, 1.77048, 3.41387, 6.78883", \
                        "1.04557, 1.2325, 1.49993, 2.06625, 3.50429, 6.7896");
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
                        "0.958311, 1.72123, 3.24563, 6.2937, 12.3873, 24.5732", \
                        "0.992167, 1.75487, 3.27935, 6.32668, 12.419, 24.6048", \
                        "1.06731, 1.82613, 3.34887, 6.39585, 12.4895, 24.6745", \
                        "1.23428, 1.98201, 3.49554, 6.53765, 12.6294, 24.8143", \
                        "1.57689, 2.32169, 3.81314, 6.83545, 12.9158, 25.0961", \
                        "2.21308, 3.00528, 4.4976, 7.47642, 13.516, 25.6725");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.19657, 0.325762, 0.584092, 1.10006, 2.13423, 4.2063", \
                        "0.243311, 0.370881, 0.628511, 1.14479, 2.17685, 4.2471", \
                        "0.342933, 0.464826, 0.718848, 1.2335, 2.26578, 4.33211", \
                        "0.532906, 0.665336, 0.907418, 1.41446, 2.44348, 4.50937", \
                        "0.859477, 1.03796, 1.30946, 1.79223, 2.80536, 4.86322", \
                        "1.44834, 1.68062, 2.04696, 2.59734, 3.56195, 5.58775");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.550194, 1.0332, 1.99956, 3.93248, 7.79852, 15.5302", \
                        "0.55031, 1.0333, 1.9996, 3.93246, 7.79837, 15.53", \
                        "0.550462, 1.03342, 1.99971, 3.93245, 7.79836, 15.5303", \
                        "0.550765, 1.0336, 1.9998, 3.93262, 7.79847, 15.5305", \
                        "0.554233, 1.03423, 2.00007, 3.93291, 7.79882, 15.5302", \
                        "0.5728, 1.04313, 2.00133, 3.9332, 7.79903, 15.5308");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.251103, 0.462195, 0.884112, 1.72769, 3.41499, 6.78943", \
                        "0.254133, 0.461935, 0.883795, 1.72757, 3.41488, 6.78882", \
                        "0.286331, 0.470527, 0.883619, 1.72743, 3.4151, 6.78949", \
                        "0.39463, 0.540287, 0.903904, 1.72705, 3.4141, 6.78953", \
                        "0.634485, 0.763116, 1.04877, 1.77048, 3.41387, 6.78883", \
                        "1.04557, 1.2325, 1.49993, 2.06625, 3.50429, 6.7896");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07366025, 0.1242217, 0.2251596, 0.4268594, 0.8301413, 1.636685", \
                        "0.07399114, 0.1243093, 0.2251677, 0.426873, 0.8301959, 1.636763", \
                        "0.0766464, 0.125656, 0.2257926, 0.4271468, 0.8303146, 1.636816", \
                        "0.08654655, 0.1319194, 0.2291945, 0.4288754, 0.8311713, 1.637316", \
                        "0.1114842, 0.1527218, 0.2426683, 0.4363876, 0.8350917, 1.639244", \
                        "0.158921, 0.202597, 0.2852059, 0.4642677, 0.850836, 1.647556");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05753655, 0.09518038, 0.1703342, 0.3205435, 0.6208518, 1.2213", \
                        "0.05810611, 0.09544492, 0.1704574, 0.3206014, 0.6209734, 1.221409", \
                        "0.06148049, 0.09734657, 0.17144, 0.3210745, 0.6211197, 1.221635", \
                        "0.07224793, 0.1052103, 0.1760583, 0.3235486, 0.6223806, 1.222174", \
                        "0.09478072, 0.1275359, 0.1928959, 0.3336126, 0.6278284, 1.225005", \
                        "0.134892, 0.1721712, 0.2382121, 0.368389, 0.6487893, 1.236422");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07378778, 0.1243809, 0.2253467, 0.4270556, 0.8303531, 1.636905", \
                        "0.0737233, 0.124239, 0.2252209, 0.4269966, 0.8303759, 1.636897", \
                        "0.07528154, 0.1249134, 0.2254595, 0.427064, 0.8303656, 1.63696", \
                        "0.08222556, 0.1292153, 0.2276691, 0.4281115, 0.8308472, 1.63724", \
                        "0.1000896, 0.1443888, 0.2374666, 0.4334072, 0.8335201, 1.63848", \
                        "0.1347408, 0.1805377, 0.2689898, 0.4541836, 0.8450239, 1.6444");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06147224, 0.09855479, 0.1727105, 0.3209506, 0.6174095, 1.210296", \
                        "0.06232546, 0.09899385, 0.1729239, 0.3211017, 0.6175293, 1.210387", \
                        "0.06604558, 0.1011925, 0.174099, 0.3216792, 0.6178292, 1.210656", \
                        "0.07711613, 0.1094096, 0.1790224, 0.3243367, 0.6191926, 1.211273", \
                        "0.09993534, 0.1320681, 0.1962193, 0.3347049, 0.6248248, 1.214193", \
                        "0.1403922, 0.1770122, 0.2419203, 0.3698572, 0.6460735, 1.225754");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.08136947;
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
                        "0.723826, 1.2936, 2.43135, 4.70547, 9.25456, 18.3556", \
                        "0.767942, 1.33698, 2.47473, 4.74916, 9.29548, 18.3952", \
                        "0.86387, 1.42814, 2.5632, 4.83674, 9.38454, 18.4803", \
                        "1.06634, 1.62429, 2.7488, 5.01567, 9.56085, 18.6568", \
                        "1.44708, 2.03035, 3.14547, 5.39026, 9.92062, 19.0091", \
                        "2.11801, 2.78178, 3.95787, 6.18799, 10.6733, 19.7306");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.305136, 0.53404, 0.991712, 1.90656, 3.73753, 7.40281", \
                        "0.348463, 0.575605, 1.03257, 1.94756, 3.77715, 7.44102", \
                        "0.443058, 0.663355, 1.11629, 2.02948, 3.8591, 7.51526", \
                        "0.653726, 0.854629, 1.29301, 2.19753, 4.02321, 7.68229", \
                        "1.05879, 1.27738, 1.67778, 2.55224, 4.35997, 8.01068", \
                        "1.79903, 2.07628, 2.52381, 3.32414, 5.07079, 8.68499");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.499293, 0.948358, 1.84665, 3.6434, 7.2372, 14.4247", \
                        "0.499382, 0.948414, 1.84669, 3.64352, 7.23725, 14.4242", \
                        "0.499508, 0.948522, 1.8468, 3.64346, 7.23729, 14.4243", \
                        "0.499981, 0.948673, 1.84687, 3.64358, 7.23721, 14.4243", \
                        "0.505562, 0.949752, 1.84713, 3.64372, 7.23722, 14.4244", \
                        "0.524557, 0.962535, 1.84939, 3.64413, 7.23741, 14.4249");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.501235, 0.919957, 1.7567, 3.4297, 6.77588, 13.4672", \
                        "0.499151, 0.918525, 1.75587, 3.42941, 6.77537, 13.4679", \
                        "0.514574, 0.916871, 1.75452, 3.42845, 6.7751, 13.4679", \
                        "0.600386, 0.954877, 1.7538, 3.42722, 6.77425, 13.4665", \
                        "0.837427, 1.13515, 1.83708, 3.42848, 6.77303, 13.4657", \
                        "1.30832, 1.61384, 2.20596, 3.60239, 6.77785, 13.4642");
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
                        "0.723826, 1.2936, 2.43135, 4.70547, 9.25456, 18.3556", \
                        "0.767942, 1.33698, 2.47473, 4.74916, 9.29548, 18.3952", \
                        "0.86387, 1.42814, 2.5632, 4.83674, 9.38454, 18.4803", \
                        "1.06634, 1.62429, 2.7488, 5.01567, 9.56085, 18.6568", \
                        "1.44708, 2.03035, 3.14547, 5.39026, 9.92062, 19.0091", \
                        "2.11801, 2.78178, 3.95787, 6.18799, 10.6733, 19.7306");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.305136, 0.53404, 0.991712, 1.90656, 3.73753, 7.40281", \
                        "0.348463, 0.575605, 1.03257, 1.94756, 3.77715, 7.44102", \
                        "0.443058, 0.663355, 1.11629, 2.02948, 3.8591, 7.51526", \
                        "0.653726, 0.854629, 1.29301, 2.19753, 4.02321, 7.68229", \
                        "1.05879, 1.27738, 1.67778, 2.55224, 4.35997, 8.01068", \
                        "1.79903, 2.07628, 2.52381, 3.32414, 5.07079, 8.68499");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.499293, 0.948358, 1.84665, 3.6434, 7.2372, 14.4247", \
                        "0.499382, 0.948414, 1.84669, 3.64352, 7.23725, 14.4242", \
                        "0.499508, 0.948522, 1.8468, 3.64346, 7.23729, 14.4243", \
                        "0.499981, 0.948673, 1.84687, 3.64358, 7.23721, 14.4243", \
                        "0.505562, 0.949752, 1.84713, 3.64372, 7.23722, 14.4244", \
                        "0.524557, 0.962535, 1.84939, 3.64413, 7.23741, 14.4249");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.501235, 0.919957, 1.7567, 3.4297, 6.77588, 13.4672", \
                        "0.499151, 0.918525, 1.75587, 3.42941, 6.77537, 13.4679", \
                        "0.514574, 0.916871, 1.75452, 3.42845, 6.7751, 13.4679", \
                        "0.600386, 0.954877, 1.7538, 3.42722, 6.77425, 13.4665", \
                        "0.837427, 1.13515, 1.83708, 3.42848, 6.77303, 13.4657", \
                        "1.30832, 1.61384, 2.20596, 3.60239, 6.77785, 13.4642");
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
                        "0.741937, 1.3052, 2.43046, 4.6792, 9.17871, 18.1813", \
                        "0.787308, 1.34937, 2.47425, 4.72378, 9.2213, 18.2222", \
                        "0.884795, 1.44192, 2.56365, 4.81187, 9.31008, 18.3069", \
                        "1.08869, 1.63974, 2.75075, 4.99182, 9.48703, 18.4842", \
                        "1.47068, 2.04756, 3.14924, 5.36804, 9.8479, 18.8372", \
                        "2.14367, 2.80059, 3.96404, 6.16784, 10.6024, 19.56");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.313435, 0.542504, 1.00082, 1.91798, 3.75019, 7.41386", \
                        "0.349776, 0.577971, 1.03571, 1.95158, 3.7823, 7.44599", \
                        "0.427814, 0.651778, 1.10709, 2.0219, 3.85354, 7.51581", \
                        "0.596152, 0.810734, 1.25641, 2.16567, 3.99461, 7.65639", \
                        "0.910611, 1.14851, 1.57755, 2.46627, 4.28328, 7.93974", \
                        "1.49398, 1.77233, 2.2534, 3.11172, 4.8866, 8.51876");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.516805, 0.963391, 1.85639, 3.6421, 7.21262, 14.3538", \
                        "0.516837, 0.963419, 1.85641, 3.64206, 7.2128, 14.354", \
                        "0.516886, 0.963473, 1.85644, 3.642, 7.21285, 14.3538", \
                        "0.517208, 0.963553, 1.85647, 3.64212, 7.21303, 14.3536", \
                        "0.521828, 0.964399, 1.85662, 3.64219, 7.21269, 14.3538", \
                        "0.539243, 0.976021, 1.85869, 3.64244, 7.21318, 14.3542");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.502031, 0.920399, 1.7572, 3.43014, 6.77631, 13.4678", \
                        "0.500137, 0.918887, 1.75617, 3.42984, 6.77582, 13.4684", \
                        "0.510881, 0.917914, 1.75465, 3.42872, 6.77542, 13.4682", \
                        "0.571007, 0.946071, 1.75558, 3.42709, 6.77413, 13.4668", \
                        "0.747438, 1.07473, 1.81827, 3.43187, 6.77241, 13.4659", \
                        "1.08743, 1.42989, 2.08324, 3.56357, 6.78523, 13.464");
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
                        "0.741937, 1.3052, 2.43046, 4.6792, 9.17871, 18.1813", \
                        "0.787308, 1.34937, 2.47425, 4.72378, 9.2213, 18.2222", \
                        "0.884795, 1.44192, 2.56365, 4.81187, 9.31008, 18.3069", \
                        "1.08869, 1.63974, 2.75075, 4.99182, 9.48703, 18.4842", \
                        "1.47068, 2.04756, 3.14924, 5.36804, 9.8479, 18.8372", \
                        "2.14367, 2.80059, 3.96404, 6.16784, 10.6024, 19.56");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.313435, 0.542504, 1.00082, 1.91798, 3.75019, 7.41386", \
                        "0.349776, 0.577971, 1.03571, 1.95158, 3.7823, 7.44599", \
                        "0.427814, 0.651778, 1.10709, 2.0219, 3.85354, 7.51581", \
                        "0.596152, 0.810734, 1.25641, 2.16567, 3.99461, 7.65639", \
                        "0.910611, 1.14851, 1.57755, 2.46627, 4.28328, 7.93974", \
                        "1.49398, 1.77233, 2.2534, 3.11172, 4.8866, 8.51876");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.516805, 0.963391, 1.85639, 3.6421, 7.21262, 14.3538", \
                        "0.516837, 0.963419, 1.85641, 3.64206, 7.2128, 14.354", \
                        "0.516886, 0.963473, 1.85644, 3.642, 7.21285, 14.3538", \
                        "0.517208, 0.963553, 1.85647, 3.64212, 7.21303, 14.3536", \
                        "0.521828, 0.964399, 1.85662, 3.64219, 7.21269, 14.3538", \
                        "0.539243, 0.976021, 1.85869, 3.64244, 7.21318, 14.3542");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.502031, 0.920399, 1.7572, 3.43014, 6.77631, 13.4678", \
                        "0.500137, 0.918887, 1.75617, 3.42984, 6.77582, 13.4684", \
                        "0.510881, 0.917914, 1.75465, 3.42872, 6.77542, 13.4682", \
                        "0.571007, 0.946071, 1.75558, 3.42709, 6.77413, 13.4668", \
                        "0.747438, 1.07473, 1.81827, 3.43187, 6.77241, 13.4659", \
                        "1.08743, 1.42989, 2.08324, 3.56357, 6.78523, 13.464");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05753655, 0.09518038, 0.1703342, 0.3205435, 0.6208518, 1.2213", \
                        "0.05810611, 0.09544492, 0.1704574, 0.3206014, 0.6209734, 1.221409", \
                        "0.06148049, 0.09734657, 0.17144, 0.3210745, 0.6211197, 1.221635", \
                        "0.07224793, 0.1052103, 0.1760583, 0.3235486, 0.6223806, 1.222174", \
                        "0.09478072, 0.1275359, 0.1928959, 0.3336126, 0.6278284, 1.225005", \
                        "0.134892, 0.1721712, 0.2382121, 0.368389, 0.6487893, 1.236422");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07366025, 0.1242217, 0.2251596, 0.4268594, 0.8301413, 1.636685", \
                        "0.07399114, 0.1243093, 0.2251677, 0.426873, 0.8301959, 1.636763", \
                        "0.0766464, 0.125656, 0.2257926, 0.4271468, 0.8303146, 1.636816", \
                        "0.08654655, 0.1319194, 0.2291945, 0.4288754, 0.8311713, 1.637316", \
                        "0.1114842, 0.1527218, 0.2426683, 0.4363876, 0.8350917, 1.639244", \
                        "0.158921, 0.202597, 0.2852059, 0.4642677, 0.850836, 1.647556");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06147224, 0.09855479, 0.1727105, 0.3209506, 0.6174095, 1.210296", \
                        "0.06232546, 0.09899385, 0.1729239, 0.3211017, 0.6175293, 1.210387", \
                        "0.06604558, 0.1011925, 0.174099, 0.3216792, 0.6178292, 1.210656", \
                        "0.07711613, 0.1094096, 0.1790224, 0.3243367, 0.6191926, 1.211273", \
                        "0.09993534, 0.1320681, 0.1962193, 0.3347049, 0.6248248, 1.214193", \
                        "0.1403922, 0.1770122, 0.2419203, 0.3698572, 0.6460735, 1.225754");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07378778, 0.1243809, 0.2253467, 0.4270556, 0.8303531, 1.636905", \
                        "0.0737233, 0.124239, 0.2252209, 0.4269966, 0.8303759, 1.636897", \
                        "0.07528154, 0.1249134, 0.2254595, 0.427064, 0.8303656, 1.63696", \
                        "0.08222556, 0.1292153, 0.2276691, 0.4281115, 0.8308472, 1.63724", \
                        "0.1000896, 0.1443888, 0.2374666, 0.4334072, 0.8335201, 1.63848", \
                        "0.1347408, 0.1805377, 0.2689898, 0.4541836, 0.8450239, 1.6444");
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
