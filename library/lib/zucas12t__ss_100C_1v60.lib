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
        cell_leakage_power : 3.650544;
        leakage_power () {
            when : "!A";
            value : 0.009238472;
        }
        leakage_power () {
            when : "A";
            value : 3.650544;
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
            capacitance : 0.005046306;
            rise_capacitance : 0.005048306;
            fall_capacitance : 0.005044306;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.2275272;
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
                        "0.199396, 0.339693, 0.619879, 1.18107, 2.3031, 4.54682", \
                        "0.240761, 0.38105, 0.661376, 1.22205, 2.34404, 4.58819", \
                        "0.323906, 0.464211, 0.744385, 1.30468, 2.4262, 4.67025", \
                        "0.451111, 0.630193, 0.911075, 1.47097, 2.59171, 4.83488", \
                        "0.611467, 0.879756, 1.24254, 1.80479, 2.9241, 5.16587", \
                        "0.793608, 1.19337, 1.73683, 2.46718, 3.5922, 5.83033");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.250978, 0.436061, 0.805051, 1.54204, 3.01891, 5.97281", \
                        "0.293068, 0.478458, 0.84796, 1.58561, 3.05933, 6.01186", \
                        "0.37849, 0.563705, 0.933444, 1.67174, 3.14664, 6.09288", \
                        "0.536976, 0.73597, 1.10504, 1.8434, 3.31938, 6.26883", \
                        "0.765115, 1.04944, 1.451, 2.18771, 3.66332, 6.61462", \
                        "1.0858, 1.49812, 2.07402, 2.88107, 4.35306, 7.30322");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.222299, 0.430068, 0.845435, 1.67612, 3.33802, 6.66053", \
                        "0.224987, 0.430026, 0.84545, 1.67625, 3.33788, 6.66125", \
                        "0.257177, 0.4369, 0.845499, 1.67632, 3.33797, 6.66077", \
                        "0.360811, 0.504644, 0.860718, 1.67622, 3.33752, 6.66053", \
                        "0.546051, 0.712998, 0.99966, 1.70907, 3.33799, 6.66108", \
                        "0.836178, 1.08018, 1.41725, 1.98953, 3.40487, 6.66098");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.262061, 0.508099, 1.00012, 1.98441, 3.95287, 7.88972", \
                        "0.262039, 0.508102, 1.0002, 1.98436, 3.95252, 7.88966", \
                        "0.276876, 0.508169, 1.00016, 1.98442, 3.95261, 7.88896", \
                        "0.353708, 0.542814, 1.00073, 1.98433, 3.9526, 7.88935", \
                        "0.520761, 0.70172, 1.07504, 1.9864, 3.95278, 7.88976", \
                        "0.779422, 1.03301, 1.39791, 2.13965, 3.95681, 7.88886");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.0771001, 0.1411311, 0.2692872, 0.5252567, 1.037311, 2.061242", \
                        "0.07699981, 0.141108, 0.2690712, 0.5253089, 1.037292, 2.061246", \
                        "0.07702072, 0.1410984, 0.2691227, 0.5249614, 1.037271, 2.061242", \
                        "0.07762334, 0.1414122, 0.2693081, 0.5251666, 1.037125, 2.061314", \
                        "0.07982822, 0.1428984, 0.2702023, 0.5257323, 1.037234, 2.060981", \
                        "0.08585907, 0.1475641, 0.27346, 0.5277993, 1.038584, 2.061415");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.06518651, -0.1289126, -0.2566902, -0.5124406, -1.024049, -2.04732", \
                        "-0.06551994, -0.1291347, -0.2568157, -0.5125073, -1.024083, -2.04731", \
                        "-0.06585141, -0.1294216, -0.257012, -0.5126176, -1.024156, -2.047376", \
                        "-0.06582981, -0.1295899, -0.2572003, -0.5127529, -1.024221, -2.047407", \
                        "-0.06470531, -0.1290473, -0.2570365, -0.5127432, -1.024236, -2.047415", \
                        "-0.06077143, -0.1263807, -0.2554507, -0.5119132, -1.023822, -2.047202");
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
