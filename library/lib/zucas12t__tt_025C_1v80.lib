/* zucas12t__tt_025C_1v80: written by zucas.char.liberty from ngspice runs (tt models, 25 C, 1.8 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output a rising output is faster than its table (README, Liberty). */
/* max_capacitance = load at which the slowest transition reaches 1.5 ns; cell_leakage_power = worst state; internal power attached to each pair's true pin. */
library ("zucas12t__tt_025C_1v80") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
        cell_leakage_power : 0.8191624;
        leakage_power () {
            when : "!A";
            value : 0.003568723;
        }
        leakage_power () {
            when : "A";
            value : 0.8191624;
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
            capacitance : 0.005116692;
            rise_capacitance : 0.005117206;
            fall_capacitance : 0.005116178;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.2833057;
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
                        "0.165919, 0.278399, 0.503221, 0.953044, 1.85266, 3.65177", \
                        "0.20557, 0.317833, 0.542514, 0.992183, 1.89174, 3.69104", \
                        "0.280969, 0.397613, 0.621633, 1.07077, 1.97001, 3.76907", \
                        "0.384812, 0.547094, 0.781694, 1.22931, 2.12738, 3.92591", \
                        "0.515496, 0.751244, 1.07925, 1.54983, 2.44466, 4.2406", \
                        "0.674228, 1.00772, 1.48392, 2.1435, 3.08608, 4.87536");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.177183, 0.301208, 0.54839, 1.04243, 2.03225, 4.01186", \
                        "0.214918, 0.338993, 0.586515, 1.0806, 2.06881, 4.04727", \
                        "0.288505, 0.41526, 0.662635, 1.15714, 2.14502, 4.11994", \
                        "0.39101, 0.561486, 0.815986, 1.30991, 2.29842, 4.27413", \
                        "0.518895, 0.762398, 1.10732, 1.61746, 2.60446, 4.58098", \
                        "0.670946, 1.01271, 1.505, 2.1989, 3.22041, 5.19356");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.179434, 0.347888, 0.684833, 1.35856, 2.70607, 5.40125", \
                        "0.18712, 0.347986, 0.684768, 1.35853, 2.70611, 5.40094", \
                        "0.228863, 0.365194, 0.684925, 1.35862, 2.70558, 5.40042", \
                        "0.330936, 0.450593, 0.721156, 1.35886, 2.70562, 5.40043", \
                        "0.4939, 0.653814, 0.894076, 1.4337, 2.70676, 5.40092", \
                        "0.742309, 0.976276, 1.29935, 1.78107, 2.85812, 5.40316");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.173802, 0.337488, 0.664952, 1.31971, 2.62907, 5.24801", \
                        "0.178475, 0.337549, 0.664945, 1.3197, 2.62913, 5.24718", \
                        "0.213801, 0.349132, 0.664946, 1.31959, 2.62854, 5.24732", \
                        "0.305802, 0.4231, 0.690532, 1.31956, 2.62886, 5.24785", \
                        "0.449346, 0.606817, 0.84219, 1.37377, 2.62936, 5.24823", \
                        "0.669078, 0.890846, 1.20864, 1.68056, 2.74006, 5.2485");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09729875, 0.1783898, 0.3406765, 0.6646338, 1.312573, 2.60854", \
                        "0.09726457, 0.1783858, 0.3403372, 0.664705, 1.31273, 2.608665", \
                        "0.09782791, 0.1786631, 0.340557, 0.664615, 1.312689, 2.608654", \
                        "0.1002214, 0.1802047, 0.341484, 0.6649357, 1.312774, 2.608804", \
                        "0.1070559, 0.1853519, 0.3449656, 0.6671362, 1.313669, 2.608984", \
                        "0.1239273, 0.1993472, 0.3556249, 0.6745061, 1.31843, 2.611458");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.0831982, -0.1638641, -0.3256438, -0.649495, -1.297377, -2.593188", \
                        "-0.08361788, -0.1641621, -0.3258157, -0.6495888, -1.297414, -2.593214", \
                        "-0.0838935, -0.1644787, -0.3260649, -0.6497316, -1.297508, -2.59324", \
                        "-0.08336113, -0.1644005, -0.3261663, -0.6498489, -1.297563, -2.593258", \
                        "-0.08047911, -0.1627464, -0.3253745, -0.6495212, -1.297416, -2.593202", \
                        "-0.0707866, -0.1564697, -0.3214785, -0.6473002, -1.296221, -2.59255");
                }
            }
        }
    }
    cell ("zucas12t__dcvs_and2_1") {
        area : 24.288;
        cell_leakage_power : 0.5802594;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.5697906;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.5702208;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.5802594;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.577167;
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
            capacitance : 0.004015764;
            rise_capacitance : 0.004018311;
            fall_capacitance : 0.004013217;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.003234911;
            rise_capacitance : 0.003232767;
            fall_capacitance : 0.003237056;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004133742;
            rise_capacitance : 0.004165256;
            fall_capacitance : 0.004102228;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.003430136;
            rise_capacitance : 0.003427683;
            fall_capacitance : 0.003432589;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.1932775;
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
                        "0.630651, 1.13151, 2.13255, 4.13384, 8.13713, 16.145", \
                        "0.670272, 1.16884, 2.16901, 4.17012, 8.17206, 16.1781", \
                        "0.759105, 1.25055, 2.24544, 4.24406, 8.24524, 16.2443", \
                        "0.939475, 1.43082, 2.41137, 4.39873, 8.39412, 16.3951", \
                        "1.26104, 1.78969, 2.7744, 4.7332, 8.70539, 16.6946", \
                        "1.81726, 2.42402, 3.48968, 5.4616, 9.37684, 17.3187");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.13983, 0.224246, 0.393623, 0.732743, 1.41255, 2.77419", \
                        "0.183352, 0.265436, 0.433657, 0.772142, 1.44921, 2.80918", \
                        "0.267594, 0.352893, 0.516118, 0.851928, 1.52883, 2.88637", \
                        "0.401874, 0.517814, 0.691667, 1.01724, 1.68876, 3.04396", \
                        "0.625721, 0.780124, 1.01749, 1.36892, 2.0192, 3.36183", \
                        "1.02095, 1.21986, 1.5358, 2.01634, 2.7234, 4.02317");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.42257, 0.79532, 1.5411, 3.03261, 6.01614, 11.9831", \
                        "0.42263, 0.795368, 1.54112, 3.03275, 6.01594, 11.9825", \
                        "0.422782, 0.795509, 1.54122, 3.03283, 6.01584, 11.983", \
                        "0.423825, 0.795736, 1.54131, 3.03294, 6.01619, 11.9827", \
                        "0.432297, 0.798253, 1.54177, 3.03304, 6.01611, 11.9833", \
                        "0.448543, 0.81532, 1.54728, 3.0338, 6.01627, 11.9836");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.162141, 0.298585, 0.572166, 1.11911, 2.21303, 4.40071", \
                        "0.175925, 0.30062, 0.571813, 1.11901, 2.21208, 4.39951", \
                        "0.228774, 0.331163, 0.577298, 1.11871, 2.2119, 4.3997", \
                        "0.353378, 0.440586, 0.641574, 1.13097, 2.2131, 4.40014", \
                        "0.571898, 0.686159, 0.864124, 1.26281, 2.23873, 4.39931", \
                        "0.94335, 1.11415, 1.35101, 1.7118, 2.5058, 4.45418");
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
                        "0.630651, 1.13151, 2.13255, 4.13384, 8.13713, 16.145", \
                        "0.670272, 1.16884, 2.16901, 4.17012, 8.17206, 16.1781", \
                        "0.759105, 1.25055, 2.24544, 4.24406, 8.24524, 16.2443", \
                        "0.939475, 1.43082, 2.41137, 4.39873, 8.39412, 16.3951", \
                        "1.26104, 1.78969, 2.7744, 4.7332, 8.70539, 16.6946", \
                        "1.81726, 2.42402, 3.48968, 5.4616, 9.37684, 17.3187");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.13983, 0.224246, 0.393623, 0.732743, 1.41255, 2.77419", \
                        "0.183352, 0.265436, 0.433657, 0.772142, 1.44921, 2.80918", \
                        "0.267594, 0.352893, 0.516118, 0.851928, 1.52883, 2.88637", \
                        "0.401874, 0.517814, 0.691667, 1.01724, 1.68876, 3.04396", \
                        "0.625721, 0.780124, 1.01749, 1.36892, 2.0192, 3.36183", \
                        "1.02095, 1.21986, 1.5358, 2.01634, 2.7234, 4.02317");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.42257, 0.79532, 1.5411, 3.03261, 6.01614, 11.9831", \
                        "0.42263, 0.795368, 1.54112, 3.03275, 6.01594, 11.9825", \
                        "0.422782, 0.795509, 1.54122, 3.03283, 6.01584, 11.983", \
                        "0.423825, 0.795736, 1.54131, 3.03294, 6.01619, 11.9827", \
                        "0.432297, 0.798253, 1.54177, 3.03304, 6.01611, 11.9833", \
                        "0.448543, 0.81532, 1.54728, 3.0338, 6.01627, 11.9836");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.162141, 0.298585, 0.572166, 1.11911, 2.21303, 4.40071", \
                        "0.175925, 0.30062, 0.571813, 1.11901, 2.21208, 4.39951", \
                        "0.228774, 0.331163, 0.577298, 1.11871, 2.2119, 4.3997", \
                        "0.353378, 0.440586, 0.641574, 1.13097, 2.2131, 4.40014", \
                        "0.571898, 0.686159, 0.864124, 1.26281, 2.23873, 4.39931", \
                        "0.94335, 1.11415, 1.35101, 1.7118, 2.5058, 4.45418");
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
                        "0.633111, 1.13457, 2.13613, 4.13836, 8.14235, 16.1505", \
                        "0.664932, 1.16528, 2.16671, 4.16902, 8.17244, 16.1802", \
                        "0.734792, 1.23151, 2.23007, 4.23112, 8.23467, 16.2414", \
                        "0.875896, 1.37412, 2.36534, 4.35997, 8.36012, 16.3653", \
                        "1.12962, 1.65606, 2.65329, 4.63346, 8.62005, 16.6183", \
                        "1.56809, 2.15685, 3.21622, 5.21192, 9.16989, 17.1403");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.13798, 0.220967, 0.387624, 0.721159, 1.3897, 2.72832", \
                        "0.181604, 0.262221, 0.427653, 0.760658, 1.42757, 2.76406", \
                        "0.265377, 0.349914, 0.510293, 0.840551, 1.50657, 2.8423", \
                        "0.398495, 0.513846, 0.686195, 1.00618, 1.6667, 3.00004", \
                        "0.620238, 0.774109, 1.01015, 1.35866, 1.99781, 3.31823", \
                        "1.01159, 1.20973, 1.52444, 2.00225, 2.70342, 3.981");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.422562, 0.79532, 1.54109, 3.03261, 6.01604, 11.983", \
                        "0.422648, 0.795402, 1.54114, 3.03275, 6.01591, 11.9825", \
                        "0.42282, 0.795526, 1.54118, 3.03275, 6.01585, 11.983", \
                        "0.424117, 0.795808, 1.54139, 3.03294, 6.01621, 11.9832", \
                        "0.433208, 0.799165, 1.54181, 3.03319, 6.0163, 11.9835", \
                        "0.446935, 0.816214, 1.54928, 3.03418, 6.01647, 11.9838");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.153984, 0.284025, 0.545223, 1.06768, 2.11147, 4.20184", \
                        "0.16832, 0.286461, 0.545043, 1.0674, 2.11138, 4.19989", \
                        "0.222193, 0.31785, 0.550968, 1.06722, 2.11222, 4.20098", \
                        "0.347888, 0.429142, 0.616799, 1.08068, 2.11187, 4.20134", \
                        "0.567689, 0.676467, 0.843137, 1.21492, 2.13982, 4.19951", \
                        "0.942267, 1.10613, 1.3327, 1.67105, 2.41138, 4.25836");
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
                        "0.633111, 1.13457, 2.13613, 4.13836, 8.14235, 16.1505", \
                        "0.664932, 1.16528, 2.16671, 4.16902, 8.17244, 16.1802", \
                        "0.734792, 1.23151, 2.23007, 4.23112, 8.23467, 16.2414", \
                        "0.875896, 1.37412, 2.36534, 4.35997, 8.36012, 16.3653", \
                        "1.12962, 1.65606, 2.65329, 4.63346, 8.62005, 16.6183", \
                        "1.56809, 2.15685, 3.21622, 5.21192, 9.16989, 17.1403");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.13798, 0.220967, 0.387624, 0.721159, 1.3897, 2.72832", \
                        "0.181604, 0.262221, 0.427653, 0.760658, 1.42757, 2.76406", \
                        "0.265377, 0.349914, 0.510293, 0.840551, 1.50657, 2.8423", \
                        "0.398495, 0.513846, 0.686195, 1.00618, 1.6667, 3.00004", \
                        "0.620238, 0.774109, 1.01015, 1.35866, 1.99781, 3.31823", \
                        "1.01159, 1.20973, 1.52444, 2.00225, 2.70342, 3.981");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.422562, 0.79532, 1.54109, 3.03261, 6.01604, 11.983", \
                        "0.422648, 0.795402, 1.54114, 3.03275, 6.01591, 11.9825", \
                        "0.42282, 0.795526, 1.54118, 3.03275, 6.01585, 11.983", \
                        "0.424117, 0.795808, 1.54139, 3.03294, 6.01621, 11.9832", \
                        "0.433208, 0.799165, 1.54181, 3.03319, 6.0163, 11.9835", \
                        "0.446935, 0.816214, 1.54928, 3.03418, 6.01647, 11.9838");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.153984, 0.284025, 0.545223, 1.06768, 2.11147, 4.20184", \
                        "0.16832, 0.286461, 0.545043, 1.0674, 2.11138, 4.19989", \
                        "0.222193, 0.31785, 0.550968, 1.06722, 2.11222, 4.20098", \
                        "0.347888, 0.429142, 0.616799, 1.08068, 2.11187, 4.20134", \
                        "0.567689, 0.676467, 0.843137, 1.21492, 2.13982, 4.19951", \
                        "0.942267, 1.10613, 1.3327, 1.67105, 2.41138, 4.25836");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07784713, 0.1299633, 0.234198, 0.4425307, 0.8590528, 1.692083", \
                        "0.0796316, 0.1308073, 0.2345708, 0.4427245, 0.8592403, 1.692271", \
                        "0.08705234, 0.135286, 0.2369049, 0.443853, 0.8597604, 1.692564", \
                        "0.1060992, 0.1511756, 0.2467844, 0.4492088, 0.8625154, 1.69408", \
                        "0.1422234, 0.1895518, 0.279568, 0.4698912, 0.8738383, 1.699814", \
                        "0.2064888, 0.2611585, 0.3564938, 0.5364373, 0.9161478, 1.723142");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06667443, 0.1098722, 0.1962297, 0.3688754, 0.7139354, 1.403871", \
                        "0.06881389, 0.1109826, 0.1967839, 0.3691012, 0.7142488, 1.40413", \
                        "0.07680578, 0.1164073, 0.1997698, 0.370652, 0.7148456, 1.404654", \
                        "0.09449482, 0.1334891, 0.2118089, 0.3774776, 0.7184245, 1.406305", \
                        "0.126344, 0.1689995, 0.2470053, 0.4027311, 0.7329231, 1.414017", \
                        "0.1825706, 0.2322174, 0.318055, 0.4741109, 0.784683, 1.443898");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07775762, 0.1300187, 0.2343418, 0.4427543, 0.8593119, 1.692326", \
                        "0.07864148, 0.1303072, 0.2343794, 0.442719, 0.8593287, 1.69228", \
                        "0.08345659, 0.1331261, 0.2357218, 0.4432644, 0.8595828, 1.692478", \
                        "0.09676158, 0.1440452, 0.2424603, 0.4467594, 0.8611996, 1.69344", \
                        "0.1235087, 0.1714751, 0.2655259, 0.4613389, 0.8689495, 1.697159", \
                        "0.1726001, 0.2249883, 0.3210661, 0.5086523, 0.8992078, 1.713358");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.0716756, 0.1139066, 0.1986555, 0.3682692, 0.7075822, 1.38574", \
                        "0.07417706, 0.1152901, 0.1993587, 0.3685899, 0.7076533, 1.38585", \
                        "0.08250029, 0.1210678, 0.2026018, 0.3702675, 0.7084498, 1.386576", \
                        "0.1004448, 0.1384706, 0.2149554, 0.3772904, 0.7120811, 1.388118", \
                        "0.1324587, 0.1741935, 0.250439, 0.4027602, 0.7266342, 1.395695", \
                        "0.1888149, 0.2373745, 0.3215957, 0.4743557, 0.7784029, 1.425351");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.1496889;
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
                        "0.526357, 0.937644, 1.7588, 3.40013, 6.68342, 13.251", \
                        "0.567539, 0.977102, 1.79768, 3.4387, 6.71978, 13.2862", \
                        "0.655706, 1.06208, 1.87839, 3.51744, 6.79833, 13.3631", \
                        "0.818469, 1.23997, 2.05115, 3.68095, 6.95709, 13.5196", \
                        "1.09237, 1.56099, 2.40814, 4.02929, 7.28591, 13.8361", \
                        "1.55445, 2.09903, 3.04517, 4.74429, 7.9856, 14.4957");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.185301, 0.313251, 0.569918, 1.08366, 2.11236, 4.17117", \
                        "0.226624, 0.351966, 0.607299, 1.12033, 2.14759, 4.20454", \
                        "0.31744, 0.435408, 0.685162, 1.19529, 2.22109, 4.27102", \
                        "0.47968, 0.616996, 0.852834, 1.35135, 2.37099, 4.42206", \
                        "0.757548, 0.935875, 1.21571, 1.68769, 2.68377, 4.72278", \
                        "1.25682, 1.48375, 1.8476, 2.41275, 3.3573, 5.34839");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.393839, 0.749262, 1.46022, 2.88236, 5.72679, 11.4153", \
                        "0.39388, 0.749333, 1.46035, 2.88251, 5.72671, 11.4155", \
                        "0.39407, 0.749352, 1.46036, 2.88255, 5.72666, 11.4158", \
                        "0.395861, 0.749764, 1.46048, 2.88258, 5.727, 11.4153", \
                        "0.405452, 0.754039, 1.46116, 2.88262, 5.72705, 11.4153", \
                        "0.421933, 0.772033, 1.47024, 2.88422, 5.72721, 11.4154");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.266991, 0.49477, 0.949578, 1.85915, 3.67797, 7.31469", \
                        "0.274046, 0.494093, 0.949203, 1.85879, 3.67773, 7.31438", \
                        "0.31728, 0.511471, 0.94863, 1.85855, 3.67719, 7.31556", \
                        "0.440992, 0.602419, 0.986929, 1.8584, 3.67697, 7.31554", \
                        "0.683788, 0.85182, 1.1733, 1.93835, 3.67807, 7.31445", \
                        "1.09786, 1.3291, 1.67304, 2.31497, 3.84099, 7.31725");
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
                        "0.526357, 0.937644, 1.7588, 3.40013, 6.68342, 13.251", \
                        "0.567539, 0.977102, 1.79768, 3.4387, 6.71978, 13.2862", \
                        "0.655706, 1.06208, 1.87839, 3.51744, 6.79833, 13.3631", \
                        "0.818469, 1.23997, 2.05115, 3.68095, 6.95709, 13.5196", \
                        "1.09237, 1.56099, 2.40814, 4.02929, 7.28591, 13.8361", \
                        "1.55445, 2.09903, 3.04517, 4.74429, 7.9856, 14.4957");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.185301, 0.313251, 0.569918, 1.08366, 2.11236, 4.17117", \
                        "0.226624, 0.351966, 0.607299, 1.12033, 2.14759, 4.20454", \
                        "0.31744, 0.435408, 0.685162, 1.19529, 2.22109, 4.27102", \
                        "0.47968, 0.616996, 0.852834, 1.35135, 2.37099, 4.42206", \
                        "0.757548, 0.935875, 1.21571, 1.68769, 2.68377, 4.72278", \
                        "1.25682, 1.48375, 1.8476, 2.41275, 3.3573, 5.34839");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.393839, 0.749262, 1.46022, 2.88236, 5.72679, 11.4153", \
                        "0.39388, 0.749333, 1.46035, 2.88251, 5.72671, 11.4155", \
                        "0.39407, 0.749352, 1.46036, 2.88255, 5.72666, 11.4158", \
                        "0.395861, 0.749764, 1.46048, 2.88258, 5.727, 11.4153", \
                        "0.405452, 0.754039, 1.46116, 2.88262, 5.72705, 11.4153", \
                        "0.421933, 0.772033, 1.47024, 2.88422, 5.72721, 11.4154");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.266991, 0.49477, 0.949578, 1.85915, 3.67797, 7.31469", \
                        "0.274046, 0.494093, 0.949203, 1.85879, 3.67773, 7.31438", \
                        "0.31728, 0.511471, 0.94863, 1.85855, 3.67719, 7.31556", \
                        "0.440992, 0.602419, 0.986929, 1.8584, 3.67697, 7.31554", \
                        "0.683788, 0.85182, 1.1733, 1.93835, 3.67807, 7.31445", \
                        "1.09786, 1.3291, 1.67304, 2.31497, 3.84099, 7.31725");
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
                        "0.540039, 0.944956, 1.75419, 3.37212, 6.60942, 13.0845", \
                        "0.582218, 0.985182, 1.79356, 3.4112, 6.64651, 13.1196", \
                        "0.671348, 1.0712, 1.87505, 3.4904, 6.72508, 13.1983", \
                        "0.834874, 1.25018, 2.04884, 3.65465, 6.88421, 13.3547", \
                        "1.10919, 1.57209, 2.40716, 4.00389, 7.21354, 13.6715", \
                        "1.57151, 2.10982, 3.04522, 4.72068, 7.91387, 14.3311");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.187653, 0.316123, 0.573171, 1.08769, 2.11693, 4.17626", \
                        "0.221394, 0.348487, 0.604953, 1.11905, 2.14761, 4.20641", \
                        "0.292171, 0.416812, 0.670095, 1.18256, 2.2107, 4.26819", \
                        "0.41928, 0.558523, 0.807791, 1.31342, 2.33782, 4.39284", \
                        "0.640577, 0.810275, 1.09127, 1.58987, 2.60028, 4.64833", \
                        "1.03189, 1.24731, 1.59207, 2.15681, 3.15405, 5.17376");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.408507, 0.761666, 1.46793, 2.88044, 5.70506, 11.3539", \
                        "0.408512, 0.761731, 1.46802, 2.88032, 5.70504, 11.3533", \
                        "0.408635, 0.761736, 1.46804, 2.88038, 5.70475, 11.3535", \
                        "0.409963, 0.762035, 1.46813, 2.8804, 5.705, 11.3539", \
                        "0.418486, 0.765746, 1.46865, 2.88062, 5.70482, 11.3535", \
                        "0.4338, 0.782468, 1.47704, 2.88182, 5.705, 11.3542");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.267673, 0.495055, 0.94978, 1.85955, 3.67836, 7.31491", \
                        "0.271802, 0.494483, 0.949246, 1.85891, 3.67791, 7.3145", \
                        "0.29953, 0.505566, 0.949154, 1.85834, 3.67714, 7.3155", \
                        "0.388155, 0.565629, 0.97408, 1.85883, 3.6766, 7.31498", \
                        "0.566083, 0.745082, 1.0988, 1.91194, 3.67893, 7.31243", \
                        "0.875414, 1.09343, 1.45834, 2.16519, 3.78757, 7.31884");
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
                        "0.540039, 0.944956, 1.75419, 3.37212, 6.60942, 13.0845", \
                        "0.582218, 0.985182, 1.79356, 3.4112, 6.64651, 13.1196", \
                        "0.671348, 1.0712, 1.87505, 3.4904, 6.72508, 13.1983", \
                        "0.834874, 1.25018, 2.04884, 3.65465, 6.88421, 13.3547", \
                        "1.10919, 1.57209, 2.40716, 4.00389, 7.21354, 13.6715", \
                        "1.57151, 2.10982, 3.04522, 4.72068, 7.91387, 14.3311");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.187653, 0.316123, 0.573171, 1.08769, 2.11693, 4.17626", \
                        "0.221394, 0.348487, 0.604953, 1.11905, 2.14761, 4.20641", \
                        "0.292171, 0.416812, 0.670095, 1.18256, 2.2107, 4.26819", \
                        "0.41928, 0.558523, 0.807791, 1.31342, 2.33782, 4.39284", \
                        "0.640577, 0.810275, 1.09127, 1.58987, 2.60028, 4.64833", \
                        "1.03189, 1.24731, 1.59207, 2.15681, 3.15405, 5.17376");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.408507, 0.761666, 1.46793, 2.88044, 5.70506, 11.3539", \
                        "0.408512, 0.761731, 1.46802, 2.88032, 5.70504, 11.3533", \
                        "0.408635, 0.761736, 1.46804, 2.88038, 5.70475, 11.3535", \
                        "0.409963, 0.762035, 1.46813, 2.8804, 5.705, 11.3539", \
                        "0.418486, 0.765746, 1.46865, 2.88062, 5.70482, 11.3535", \
                        "0.4338, 0.782468, 1.47704, 2.88182, 5.705, 11.3542");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.267673, 0.495055, 0.94978, 1.85955, 3.67836, 7.31491", \
                        "0.271802, 0.494483, 0.949246, 1.85891, 3.67791, 7.3145", \
                        "0.29953, 0.505566, 0.949154, 1.85834, 3.67714, 7.3155", \
                        "0.388155, 0.565629, 0.97408, 1.85883, 3.6766, 7.31498", \
                        "0.566083, 0.745082, 1.0988, 1.91194, 3.67893, 7.31243", \
                        "0.875414, 1.09343, 1.45834, 2.16519, 3.78757, 7.31884");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06667443, 0.1098722, 0.1962297, 0.3688754, 0.7139354, 1.403871", \
                        "0.06881389, 0.1109826, 0.1967839, 0.3691012, 0.7142488, 1.40413", \
                        "0.07680578, 0.1164073, 0.1997698, 0.370652, 0.7148456, 1.404654", \
                        "0.09449482, 0.1334891, 0.2118089, 0.3774776, 0.7184245, 1.406305", \
                        "0.126344, 0.1689995, 0.2470053, 0.4027311, 0.7329231, 1.414017", \
                        "0.1825706, 0.2322174, 0.318055, 0.4741109, 0.784683, 1.443898");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07784713, 0.1299633, 0.234198, 0.4425307, 0.8590528, 1.692083", \
                        "0.0796316, 0.1308073, 0.2345708, 0.4427245, 0.8592403, 1.692271", \
                        "0.08705234, 0.135286, 0.2369049, 0.443853, 0.8597604, 1.692564", \
                        "0.1060992, 0.1511756, 0.2467844, 0.4492088, 0.8625154, 1.69408", \
                        "0.1422234, 0.1895518, 0.279568, 0.4698912, 0.8738383, 1.699814", \
                        "0.2064888, 0.2611585, 0.3564938, 0.5364373, 0.9161478, 1.723142");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.0716756, 0.1139066, 0.1986555, 0.3682692, 0.7075822, 1.38574", \
                        "0.07417706, 0.1152901, 0.1993587, 0.3685899, 0.7076533, 1.38585", \
                        "0.08250029, 0.1210678, 0.2026018, 0.3702675, 0.7084498, 1.386576", \
                        "0.1004448, 0.1384706, 0.2149554, 0.3772904, 0.7120811, 1.388118", \
                        "0.1324587, 0.1741935, 0.250439, 0.4027602, 0.7266342, 1.395695", \
                        "0.1888149, 0.2373745, 0.3215957, 0.4743557, 0.7784029, 1.425351");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07775762, 0.1300187, 0.2343418, 0.4427543, 0.8593119, 1.692326", \
                        "0.07864148, 0.1303072, 0.2343794, 0.442719, 0.8593287, 1.69228", \
                        "0.08345659, 0.1331261, 0.2357218, 0.4432644, 0.8595828, 1.692478", \
                        "0.09676158, 0.1440452, 0.2424603, 0.4467594, 0.8611996, 1.69344", \
                        "0.1235087, 0.1714751, 0.2655259, 0.4613389, 0.8689495, 1.697159", \
                        "0.1726001, 0.2249883, 0.3210661, 0.5086523, 0.8992078, 1.713358");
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
