/* zucas12t__ss_100C_1v60: written by zucas.char.liberty from ngspice runs (ss models, 100 C, 1.6 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output, an output switches faster than its table says (README, Liberty). */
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
        cell_leakage_power : 2.98214;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 2.960876;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 2.965516;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 2.975996;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 2.98214;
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
            capacitance : 0.004025456;
            rise_capacitance : 0.004028075;
            fall_capacitance : 0.004022838;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002488453;
            rise_capacitance : 0.002486687;
            fall_capacitance : 0.002490219;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003945781;
            rise_capacitance : 0.003978288;
            fall_capacitance : 0.003913275;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.002693328;
            rise_capacitance : 0.002690987;
            fall_capacitance : 0.002695669;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.08306298;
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
                        "0.973669, 1.75013, 3.30273, 6.40719, 12.6164, 25.0405", \
                        "1.01594, 1.79097, 3.34314, 6.44796, 12.6569, 25.0792", \
                        "1.11041, 1.87836, 3.42647, 6.52959, 12.7386, 25.1535", \
                        "1.32453, 2.07202, 3.60425, 6.69798, 12.9028, 25.3202", \
                        "1.78535, 2.50617, 3.99636, 7.05662, 13.2413, 25.6492", \
                        "2.67989, 3.42748, 4.87023, 7.84559, 13.9616, 26.3281");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.295925, 0.508036, 0.932212, 1.78053, 3.47812, 6.87688", \
                        "0.342576, 0.552896, 0.976345, 1.82432, 3.51915, 6.91676", \
                        "0.443868, 0.647335, 1.06661, 1.91276, 3.60841, 7.00162", \
                        "0.668338, 0.852355, 1.25683, 2.09405, 3.78553, 7.17835", \
                        "1.112, 1.30418, 1.66951, 2.47594, 4.14878, 7.53154", \
                        "1.93443, 2.17834, 2.57468, 3.30385, 4.9142, 8.25862");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.494336, 0.929026, 1.79853, 3.53779, 7.0163, 13.973", \
                        "0.494438, 0.929029, 1.79854, 3.53771, 7.01615, 13.9729", \
                        "0.494523, 0.929173, 1.79858, 3.53783, 7.01612, 13.9725", \
                        "0.494718, 0.929263, 1.79867, 3.53775, 7.01626, 13.973", \
                        "0.495954, 0.929613, 1.79887, 3.53791, 7.01637, 13.973", \
                        "0.507915, 0.932697, 1.79945, 3.53815, 7.0164, 13.9731");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.512045, 0.92641, 1.75474, 3.41117, 6.72344, 13.3484", \
                        "0.508648, 0.92425, 1.75346, 3.41036, 6.72337, 13.3478", \
                        "0.522358, 0.921439, 1.75125, 3.4091, 6.72237, 13.3476", \
                        "0.604522, 0.95837, 1.74981, 3.40684, 6.7211, 13.3467", \
                        "0.834066, 1.13396, 1.83312, 3.40786, 6.71876, 13.3461", \
                        "1.30514, 1.59982, 2.19507, 3.58417, 6.72524, 13.343");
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
                        "0.973669, 1.75013, 3.30273, 6.40719, 12.6164, 25.0405", \
                        "1.01594, 1.79097, 3.34314, 6.44796, 12.6569, 25.0792", \
                        "1.11041, 1.87836, 3.42647, 6.52959, 12.7386, 25.1535", \
                        "1.32453, 2.07202, 3.60425, 6.69798, 12.9028, 25.3202", \
                        "1.78535, 2.50617, 3.99636, 7.05662, 13.2413, 25.6492", \
                        "2.67989, 3.42748, 4.87023, 7.84559, 13.9616, 26.3281");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.295925, 0.508036, 0.932212, 1.78053, 3.47812, 6.87688", \
                        "0.342576, 0.552896, 0.976345, 1.82432, 3.51915, 6.91676", \
                        "0.443868, 0.647335, 1.06661, 1.91276, 3.60841, 7.00162", \
                        "0.668338, 0.852355, 1.25683, 2.09405, 3.78553, 7.17835", \
                        "1.112, 1.30418, 1.66951, 2.47594, 4.14878, 7.53154", \
                        "1.93443, 2.17834, 2.57468, 3.30385, 4.9142, 8.25862");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.494336, 0.929026, 1.79853, 3.53779, 7.0163, 13.973", \
                        "0.494438, 0.929029, 1.79854, 3.53771, 7.01615, 13.9729", \
                        "0.494523, 0.929173, 1.79858, 3.53783, 7.01612, 13.9725", \
                        "0.494718, 0.929263, 1.79867, 3.53775, 7.01626, 13.973", \
                        "0.495954, 0.929613, 1.79887, 3.53791, 7.01637, 13.973", \
                        "0.507915, 0.932697, 1.79945, 3.53815, 7.0164, 13.9731");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.512045, 0.92641, 1.75474, 3.41117, 6.72344, 13.3484", \
                        "0.508648, 0.92425, 1.75346, 3.41036, 6.72337, 13.3478", \
                        "0.522358, 0.921439, 1.75125, 3.4091, 6.72237, 13.3476", \
                        "0.604522, 0.95837, 1.74981, 3.40684, 6.7211, 13.3467", \
                        "0.834066, 1.13396, 1.83312, 3.40786, 6.71876, 13.3461", \
                        "1.30514, 1.59982, 2.19507, 3.58417, 6.72524, 13.343");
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
                        "0.983287, 1.75998, 3.31327, 6.42035, 12.6315, 25.0558", \
                        "1.01819, 1.79448, 3.34756, 6.45334, 12.6634, 25.0854", \
                        "1.09551, 1.86745, 3.41829, 6.52326, 12.7344, 25.1554", \
                        "1.27032, 2.02793, 3.56798, 6.66697, 12.8754, 25.2958", \
                        "1.64068, 2.38452, 3.89501, 6.97041, 13.1651, 25.5794", \
                        "2.34635, 3.12488, 4.61442, 7.63043, 13.7761, 26.1618");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.292428, 0.503166, 0.924706, 1.76716, 3.45401, 6.83174", \
                        "0.339352, 0.548227, 0.968908, 1.81163, 3.49671, 6.87265", \
                        "0.441051, 0.643015, 1.05941, 1.90024, 3.58533, 6.95735", \
                        "0.665838, 0.848494, 1.2501, 2.08179, 3.7628, 7.13445", \
                        "1.10801, 1.30046, 1.66321, 2.46413, 4.12643, 7.4882", \
                        "1.92794, 2.17228, 2.56833, 3.29269, 4.89229, 8.21581");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.494291, 0.928963, 1.79844, 3.53769, 7.01612, 13.9731", \
                        "0.494379, 0.928997, 1.79851, 3.53759, 7.01599, 13.9727", \
                        "0.494486, 0.929088, 1.7986, 3.53772, 7.01599, 13.9725", \
                        "0.494739, 0.929235, 1.79867, 3.53781, 7.01594, 13.9728", \
                        "0.496993, 0.929704, 1.79886, 3.53797, 7.01641, 13.9725", \
                        "0.514389, 0.93562, 1.79981, 3.53817, 7.0162, 13.9725");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.496821, 0.901203, 1.70973, 3.32631, 6.55939, 13.0271", \
                        "0.495123, 0.900019, 1.70894, 3.32605, 6.5593, 13.0265", \
                        "0.511055, 0.898884, 1.70775, 3.32528, 6.55916, 13.0264", \
                        "0.595202, 0.938029, 1.70786, 3.32389, 6.55833, 13.0261", \
                        "0.827335, 1.11566, 1.7934, 3.32648, 6.55687, 13.0254", \
                        "1.30381, 1.58535, 2.15774, 3.50527, 6.56446, 13.0229");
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
                        "0.983287, 1.75998, 3.31327, 6.42035, 12.6315, 25.0558", \
                        "1.01819, 1.79448, 3.34756, 6.45334, 12.6634, 25.0854", \
                        "1.09551, 1.86745, 3.41829, 6.52326, 12.7344, 25.1554", \
                        "1.27032, 2.02793, 3.56798, 6.66697, 12.8754, 25.2958", \
                        "1.64068, 2.38452, 3.89501, 6.97041, 13.1651, 25.5794", \
                        "2.34635, 3.12488, 4.61442, 7.63043, 13.7761, 26.1618");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.292428, 0.503166, 0.924706, 1.76716, 3.45401, 6.83174", \
                        "0.339352, 0.548227, 0.968908, 1.81163, 3.49671, 6.87265", \
                        "0.441051, 0.643015, 1.05941, 1.90024, 3.58533, 6.95735", \
                        "0.665838, 0.848494, 1.2501, 2.08179, 3.7628, 7.13445", \
                        "1.10801, 1.30046, 1.66321, 2.46413, 4.12643, 7.4882", \
                        "1.92794, 2.17228, 2.56833, 3.29269, 4.89229, 8.21581");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.494291, 0.928963, 1.79844, 3.53769, 7.01612, 13.9731", \
                        "0.494379, 0.928997, 1.79851, 3.53759, 7.01599, 13.9727", \
                        "0.494486, 0.929088, 1.7986, 3.53772, 7.01599, 13.9725", \
                        "0.494739, 0.929235, 1.79867, 3.53781, 7.01594, 13.9728", \
                        "0.496993, 0.929704, 1.79886, 3.53797, 7.01641, 13.9725", \
                        "0.514389, 0.93562, 1.79981, 3.53817, 7.0162, 13.9725");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.496821, 0.901203, 1.70973, 3.32631, 6.55939, 13.0271", \
                        "0.495123, 0.900019, 1.70894, 3.32605, 6.5593, 13.0265", \
                        "0.511055, 0.898884, 1.70775, 3.32528, 6.55916, 13.0264", \
                        "0.595202, 0.938029, 1.70786, 3.32389, 6.55833, 13.0261", \
                        "0.827335, 1.11566, 1.7934, 3.32648, 6.55687, 13.0254", \
                        "1.30381, 1.58535, 2.15774, 3.50527, 6.56446, 13.0229");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08616768, 0.1467884, 0.2680716, 0.5106165, 0.9956681, 1.965823", \
                        "0.08673548, 0.1470536, 0.2681911, 0.5106938, 0.995769, 1.965943", \
                        "0.08990431, 0.1487931, 0.2690816, 0.5111199, 0.9959763, 1.966045", \
                        "0.1013213, 0.1560997, 0.2731885, 0.5132886, 0.9970804, 1.966681", \
                        "0.1312926, 0.1801462, 0.2887727, 0.5221288, 1.001777, 1.969025", \
                        "0.1907902, 0.2403974, 0.3380167, 0.5542649, 1.020105, 1.978794");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08191028, 0.1371417, 0.2473995, 0.4677594, 0.9083723, 1.789368", \
                        "0.08210569, 0.1371654, 0.2473885, 0.4677422, 0.9084458, 1.789462", \
                        "0.08492872, 0.1385875, 0.2480575, 0.4680526, 0.9084966, 1.789613", \
                        "0.09617071, 0.1457348, 0.2519779, 0.4700635, 0.9095037, 1.790033", \
                        "0.1252987, 0.1697938, 0.2677458, 0.4789912, 0.9142069, 1.79244", \
                        "0.1818036, 0.2283004, 0.3173181, 0.5119839, 0.9331522, 1.802561");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08661222, 0.1472481, 0.2685498, 0.5110976, 0.996172, 1.966325", \
                        "0.08673057, 0.1472593, 0.2685216, 0.511094, 0.9962175, 1.96633", \
                        "0.08867421, 0.1482389, 0.2689784, 0.5112906, 0.9962808, 1.966442", \
                        "0.09697109, 0.1533745, 0.271738, 0.5126811, 0.9969609, 1.966834", \
                        "0.1191096, 0.1714688, 0.2832601, 0.5190167, 1.000226, 1.968378", \
                        "0.1626344, 0.2162104, 0.3208201, 0.5432972, 1.013737, 1.975394");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.0854747, 0.1401018, 0.2492446, 0.4673792, 0.9036177, 1.776085", \
                        "0.08607843, 0.1403685, 0.2493563, 0.4674844, 0.9037123, 1.776147", \
                        "0.08939995, 0.142206, 0.2502868, 0.4679174, 0.9039392, 1.776372", \
                        "0.1010354, 0.149829, 0.2546113, 0.4701833, 0.9050715, 1.776865", \
                        "0.1304274, 0.1742457, 0.2708185, 0.4794793, 0.9099913, 1.77936", \
                        "0.1872755, 0.2329915, 0.3206931, 0.5128397, 0.929216, 1.789593");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.06298757;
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
                        "0.896419, 1.60052, 3.00696, 5.81869, 11.4423, 22.6926", \
                        "0.939634, 1.64315, 3.04982, 5.86177, 11.4831, 22.7322", \
                        "1.03659, 1.7341, 3.13779, 5.94886, 11.5715, 22.8169", \
                        "1.25502, 1.93474, 3.3245, 6.12777, 11.7474, 22.9927", \
                        "1.71627, 2.37854, 3.73249, 6.50612, 12.1081, 23.3446", \
                        "2.59882, 3.29939, 4.62644, 7.32877, 12.8698, 24.0691");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.344484, 0.60213, 1.11762, 2.14827, 4.21009, 8.33924", \
                        "0.388335, 0.643986, 1.15861, 2.18926, 4.25059, 8.37768", \
                        "0.48497, 0.733004, 1.24297, 2.27148, 4.33245, 8.45206", \
                        "0.702884, 0.928895, 1.42237, 2.44096, 4.4972, 8.61915", \
                        "1.15712, 1.36903, 1.81695, 2.80126, 4.83681, 8.94878", \
                        "2.00201, 2.26684, 2.7015, 3.59318, 5.55905, 9.62873");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.481584, 0.908132, 1.76169, 3.46891, 6.88392, 13.7134", \
                        "0.481705, 0.908261, 1.76169, 3.46901, 6.8838, 13.7136", \
                        "0.481884, 0.908419, 1.76181, 3.46899, 6.88382, 13.7131", \
                        "0.48216, 0.90864, 1.76208, 3.46926, 6.88382, 13.7134", \
                        "0.483787, 0.909111, 1.76234, 3.46942, 6.88422, 13.7134", \
                        "0.499265, 0.913336, 1.76323, 3.46981, 6.88411, 13.7137");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.596801, 1.08581, 2.06397, 4.02031, 7.93289, 15.7593", \
                        "0.594899, 1.08468, 2.06333, 4.02005, 7.93289, 15.7589", \
                        "0.607225, 1.08285, 2.06226, 4.01938, 7.93276, 15.7594", \
                        "0.68798, 1.1154, 2.06074, 4.01817, 7.93201, 15.7584", \
                        "0.92087, 1.28715, 2.13383, 4.01747, 7.93082, 15.7578", \
                        "1.4089, 1.75962, 2.4874, 4.17169, 7.93181, 15.7565");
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
                        "0.896419, 1.60052, 3.00696, 5.81869, 11.4423, 22.6926", \
                        "0.939634, 1.64315, 3.04982, 5.86177, 11.4831, 22.7322", \
                        "1.03659, 1.7341, 3.13779, 5.94886, 11.5715, 22.8169", \
                        "1.25502, 1.93474, 3.3245, 6.12777, 11.7474, 22.9927", \
                        "1.71627, 2.37854, 3.73249, 6.50612, 12.1081, 23.3446", \
                        "2.59882, 3.29939, 4.62644, 7.32877, 12.8698, 24.0691");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.344484, 0.60213, 1.11762, 2.14827, 4.21009, 8.33924", \
                        "0.388335, 0.643986, 1.15861, 2.18926, 4.25059, 8.37768", \
                        "0.48497, 0.733004, 1.24297, 2.27148, 4.33245, 8.45206", \
                        "0.702884, 0.928895, 1.42237, 2.44096, 4.4972, 8.61915", \
                        "1.15712, 1.36903, 1.81695, 2.80126, 4.83681, 8.94878", \
                        "2.00201, 2.26684, 2.7015, 3.59318, 5.55905, 9.62873");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.481584, 0.908132, 1.76169, 3.46891, 6.88392, 13.7134", \
                        "0.481705, 0.908261, 1.76169, 3.46901, 6.8838, 13.7136", \
                        "0.481884, 0.908419, 1.76181, 3.46899, 6.88382, 13.7131", \
                        "0.48216, 0.90864, 1.76208, 3.46926, 6.88382, 13.7134", \
                        "0.483787, 0.909111, 1.76234, 3.46942, 6.88422, 13.7134", \
                        "0.499265, 0.913336, 1.76323, 3.46981, 6.88411, 13.7137");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.596801, 1.08581, 2.06397, 4.02031, 7.93289, 15.7593", \
                        "0.594899, 1.08468, 2.06333, 4.02005, 7.93289, 15.7589", \
                        "0.607225, 1.08285, 2.06226, 4.01938, 7.93276, 15.7594", \
                        "0.68798, 1.1154, 2.06074, 4.01817, 7.93201, 15.7584", \
                        "0.92087, 1.28715, 2.13383, 4.01747, 7.93082, 15.7578", \
                        "1.4089, 1.75962, 2.4874, 4.17169, 7.93181, 15.7565");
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
                        "0.910146, 1.60661, 2.9982, 5.77942, 11.3437, 22.4763", \
                        "0.95526, 1.6504, 3.04162, 5.82372, 11.3862, 22.5169", \
                        "1.05454, 1.74331, 3.13084, 5.91147, 11.4746, 22.6016", \
                        "1.27481, 1.94622, 3.31953, 6.09166, 11.6512, 22.7782", \
                        "1.73723, 2.3917, 3.72965, 6.47187, 12.0132, 23.1309", \
                        "2.62153, 3.31372, 4.62505, 7.29637, 12.7764, 23.8562");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.352833, 0.610671, 1.1268, 2.15995, 4.22361, 8.35297", \
                        "0.389513, 0.646333, 1.16176, 2.19336, 4.25585, 8.38276", \
                        "0.469269, 0.721164, 1.23377, 2.26404, 4.32709, 8.45278", \
                        "0.648096, 0.884248, 1.38542, 2.4091, 4.46896, 8.59386", \
                        "0.999263, 1.24541, 1.71546, 2.71469, 4.76025, 8.87863", \
                        "1.65856, 1.94085, 2.44013, 3.37864, 5.37381, 9.46282");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.495365, 0.918854, 1.76592, 3.4599, 6.8476, 13.6222", \
                        "0.495445, 0.9189, 1.76595, 3.45988, 6.84754, 13.622", \
                        "0.495521, 0.919004, 1.76607, 3.45999, 6.84754, 13.6221", \
                        "0.495734, 0.919139, 1.76617, 3.46008, 6.84765, 13.6217", \
                        "0.497174, 0.919505, 1.76639, 3.46028, 6.8478, 13.6223", \
                        "0.511514, 0.92354, 1.7672, 3.46041, 6.84783, 13.6222");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.59866, 1.08737, 2.06546, 4.02191, 7.93457, 15.7611", \
                        "0.596785, 1.0861, 2.06471, 4.02144, 7.93435, 15.7602", \
                        "0.606214, 1.08474, 2.06343, 4.02068, 7.93411, 15.7606", \
                        "0.665238, 1.11071, 2.06325, 4.0193, 7.93325, 15.7598", \
                        "0.840294, 1.23801, 2.12203, 4.02162, 7.93141, 15.7586", \
                        "1.19985, 1.59433, 2.38512, 4.14579, 7.93904, 15.756");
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
                        "0.910146, 1.60661, 2.9982, 5.77942, 11.3437, 22.4763", \
                        "0.95526, 1.6504, 3.04162, 5.82372, 11.3862, 22.5169", \
                        "1.05454, 1.74331, 3.13084, 5.91147, 11.4746, 22.6016", \
                        "1.27481, 1.94622, 3.31953, 6.09166, 11.6512, 22.7782", \
                        "1.73723, 2.3917, 3.72965, 6.47187, 12.0132, 23.1309", \
                        "2.62153, 3.31372, 4.62505, 7.29637, 12.7764, 23.8562");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.352833, 0.610671, 1.1268, 2.15995, 4.22361, 8.35297", \
                        "0.389513, 0.646333, 1.16176, 2.19336, 4.25585, 8.38276", \
                        "0.469269, 0.721164, 1.23377, 2.26404, 4.32709, 8.45278", \
                        "0.648096, 0.884248, 1.38542, 2.4091, 4.46896, 8.59386", \
                        "0.999263, 1.24541, 1.71546, 2.71469, 4.76025, 8.87863", \
                        "1.65856, 1.94085, 2.44013, 3.37864, 5.37381, 9.46282");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.495365, 0.918854, 1.76592, 3.4599, 6.8476, 13.6222", \
                        "0.495445, 0.9189, 1.76595, 3.45988, 6.84754, 13.622", \
                        "0.495521, 0.919004, 1.76607, 3.45999, 6.84754, 13.6221", \
                        "0.495734, 0.919139, 1.76617, 3.46008, 6.84765, 13.6217", \
                        "0.497174, 0.919505, 1.76639, 3.46028, 6.8478, 13.6223", \
                        "0.511514, 0.92354, 1.7672, 3.46041, 6.84783, 13.6222");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.59866, 1.08737, 2.06546, 4.02191, 7.93457, 15.7611", \
                        "0.596785, 1.0861, 2.06471, 4.02144, 7.93435, 15.7602", \
                        "0.606214, 1.08474, 2.06343, 4.02068, 7.93411, 15.7606", \
                        "0.665238, 1.11071, 2.06325, 4.0193, 7.93325, 15.7598", \
                        "0.840294, 1.23801, 2.12203, 4.02162, 7.93141, 15.7586", \
                        "1.19985, 1.59433, 2.38512, 4.14579, 7.93904, 15.756");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08191028, 0.1371417, 0.2473995, 0.4677594, 0.9083723, 1.789368", \
                        "0.08210569, 0.1371654, 0.2473885, 0.4677422, 0.9084458, 1.789462", \
                        "0.08492872, 0.1385875, 0.2480575, 0.4680526, 0.9084966, 1.789613", \
                        "0.09617071, 0.1457348, 0.2519779, 0.4700635, 0.9095037, 1.790033", \
                        "0.1252987, 0.1697938, 0.2677458, 0.4789912, 0.9142069, 1.79244", \
                        "0.1818036, 0.2283004, 0.3173181, 0.5119839, 0.9331522, 1.802561");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08616768, 0.1467884, 0.2680716, 0.5106165, 0.9956681, 1.965823", \
                        "0.08673548, 0.1470536, 0.2681911, 0.5106938, 0.995769, 1.965943", \
                        "0.08990431, 0.1487931, 0.2690816, 0.5111199, 0.9959763, 1.966045", \
                        "0.1013213, 0.1560997, 0.2731885, 0.5132886, 0.9970804, 1.966681", \
                        "0.1312926, 0.1801462, 0.2887727, 0.5221288, 1.001777, 1.969025", \
                        "0.1907902, 0.2403974, 0.3380167, 0.5542649, 1.020105, 1.978794");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.0854747, 0.1401018, 0.2492446, 0.4673792, 0.9036177, 1.776085", \
                        "0.08607843, 0.1403685, 0.2493563, 0.4674844, 0.9037123, 1.776147", \
                        "0.08939995, 0.142206, 0.2502868, 0.4679174, 0.9039392, 1.776372", \
                        "0.1010354, 0.149829, 0.2546113, 0.4701833, 0.9050715, 1.776865", \
                        "0.1304274, 0.1742457, 0.2708185, 0.4794793, 0.9099913, 1.77936", \
                        "0.1872755, 0.2329915, 0.3206931, 0.5128397, 0.929216, 1.789593");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08661222, 0.1472481, 0.2685498, 0.5110976, 0.996172, 1.966325", \
                        "0.08673057, 0.1472593, 0.2685216, 0.511094, 0.9962175, 1.96633", \
                        "0.08867421, 0.1482389, 0.2689784, 0.5112906, 0.9962808, 1.966442", \
                        "0.09697109, 0.1533745, 0.271738, 0.5126811, 0.9969609, 1.966834", \
                        "0.1191096, 0.1714688, 0.2832601, 0.5190167, 1.000226, 1.968378", \
                        "0.1626344, 0.2162104, 0.3208201, 0.5432972, 1.013737, 1.975394");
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
