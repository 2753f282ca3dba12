/* zucas12t__tt_025C_1v80: written by zucas.char.liberty from ngspice runs (tt models, 25 C, 1.8 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output, an output switches faster than its table says (README, Liberty). */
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
        cell_leakage_power : 0.6183622;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.6078916;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.6083218;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.6183622;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.6149098;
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
            capacitance : 0.004123806;
            rise_capacitance : 0.004126278;
            fall_capacitance : 0.004121333;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002559833;
            rise_capacitance : 0.002558067;
            fall_capacitance : 0.0025616;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004044767;
            rise_capacitance : 0.004076556;
            fall_capacitance : 0.004012978;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.002764431;
            rise_capacitance : 0.002762344;
            fall_capacitance : 0.002766517;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.123698;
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
                        "0.626783, 1.12095, 2.10949, 4.08642, 8.04128, 15.9529", \
                        "0.667682, 1.15927, 2.14658, 4.12313, 8.07685, 15.987", \
                        "0.760023, 1.24319, 2.2245, 4.19795, 8.15048, 16.0534", \
                        "0.955185, 1.43076, 2.39454, 4.35508, 8.30067, 16.2047", \
                        "1.31753, 1.82011, 2.77249, 4.69748, 8.61636, 16.5065", \
                        "1.95795, 2.53484, 3.54951, 5.4561, 9.30339, 17.139");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.194652, 0.326113, 0.589681, 1.11766, 2.17433, 4.28957", \
                        "0.238734, 0.367448, 0.629666, 1.15644, 2.21077, 4.32493", \
                        "0.336511, 0.456524, 0.712731, 1.23642, 2.29002, 4.40202", \
                        "0.524806, 0.653459, 0.891885, 1.40318, 2.4502, 4.55898", \
                        "0.857791, 1.02321, 1.28666, 1.76256, 2.78372, 4.87723", \
                        "1.46966, 1.6794, 2.01914, 2.5527, 3.50384, 5.5451");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.375267, 0.707135, 1.37104, 2.6988, 5.35438, 10.6659", \
                        "0.375347, 0.707205, 1.37096, 2.69888, 5.35444, 10.6653", \
                        "0.375433, 0.707237, 1.37108, 2.69878, 5.35444, 10.6653", \
                        "0.37634, 0.707466, 1.37117, 2.69895, 5.35457, 10.6659", \
                        "0.384013, 0.709466, 1.37143, 2.69903, 5.35471, 10.666", \
                        "0.400309, 0.725537, 1.37596, 2.69955, 5.35485, 10.666");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.306711, 0.560971, 1.0687, 2.08335, 4.11301, 8.17048", \
                        "0.31155, 0.559484, 1.06766, 2.08298, 4.11223, 8.1713", \
                        "0.351677, 0.573792, 1.06633, 2.08197, 4.11212, 8.17119", \
                        "0.47295, 0.660399, 1.09966, 2.08061, 4.11091, 8.1694", \
                        "0.730301, 0.907565, 1.27911, 2.15234, 4.11014, 8.16941", \
                        "1.16817, 1.41391, 1.77719, 2.51708, 4.25784, 8.16861");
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
                        "0.626783, 1.12095, 2.10949, 4.08642, 8.04128, 15.9529", \
                        "0.667682, 1.15927, 2.14658, 4.12313, 8.07685, 15.987", \
                        "0.760023, 1.24319, 2.2245, 4.19795, 8.15048, 16.0534", \
                        "0.955185, 1.43076, 2.39454, 4.35508, 8.30067, 16.2047", \
                        "1.31753, 1.82011, 2.77249, 4.69748, 8.61636, 16.5065", \
                        "1.95795, 2.53484, 3.54951, 5.4561, 9.30339, 17.139");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.194652, 0.326113, 0.589681, 1.11766, 2.17433, 4.28957", \
                        "0.238734, 0.367448, 0.629666, 1.15644, 2.21077, 4.32493", \
                        "0.336511, 0.456524, 0.712731, 1.23642, 2.29002, 4.40202", \
                        "0.524806, 0.653459, 0.891885, 1.40318, 2.4502, 4.55898", \
                        "0.857791, 1.02321, 1.28666, 1.76256, 2.78372, 4.87723", \
                        "1.46966, 1.6794, 2.01914, 2.5527, 3.50384, 5.5451");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.375267, 0.707135, 1.37104, 2.6988, 5.35438, 10.6659", \
                        "0.375347, 0.707205, 1.37096, 2.69888, 5.35444, 10.6653", \
                        "0.375433, 0.707237, 1.37108, 2.69878, 5.35444, 10.6653", \
                        "0.37634, 0.707466, 1.37117, 2.69895, 5.35457, 10.6659", \
                        "0.384013, 0.709466, 1.37143, 2.69903, 5.35471, 10.666", \
                        "0.400309, 0.725537, 1.37596, 2.69955, 5.35485, 10.666");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.306711, 0.560971, 1.0687, 2.08335, 4.11301, 8.17048", \
                        "0.31155, 0.559484, 1.06766, 2.08298, 4.11223, 8.1713", \
                        "0.351677, 0.573792, 1.06633, 2.08197, 4.11212, 8.17119", \
                        "0.47295, 0.660399, 1.09966, 2.08061, 4.11091, 8.1694", \
                        "0.730301, 0.907565, 1.27911, 2.15234, 4.11014, 8.16941", \
                        "1.16817, 1.41391, 1.77719, 2.51708, 4.25784, 8.16861");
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
                        "0.629432, 1.12413, 2.11313, 4.09141, 8.04702, 15.9591", \
                        "0.662434, 1.15585, 2.14444, 4.12216, 8.07726, 15.9891", \
                        "0.735452, 1.22416, 2.20929, 4.18527, 8.14017, 16.0506", \
                        "0.887476, 1.37332, 2.34839, 4.31657, 8.26711, 16.1755", \
                        "1.17049, 1.67775, 2.64975, 4.59742, 8.53144, 16.4311", \
                        "1.67159, 2.23656, 3.25822, 5.20298, 9.09573, 16.9613");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.192724, 0.322992, 0.58438, 1.10757, 2.15542, 4.25239", \
                        "0.236941, 0.364451, 0.624414, 1.1469, 2.1931, 4.28786", \
                        "0.334846, 0.45371, 0.707585, 1.22695, 2.27174, 4.36671", \
                        "0.522108, 0.650686, 0.887005, 1.39381, 2.43226, 4.52337", \
                        "0.852803, 1.01861, 1.28167, 1.75347, 2.76595, 4.84213", \
                        "1.46017, 1.67044, 2.01058, 2.54332, 3.48637, 5.51015");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.375275, 0.707113, 1.37098, 2.6988, 5.35429, 10.6658", \
                        "0.37531, 0.707146, 1.37097, 2.69885, 5.35441, 10.6653", \
                        "0.375449, 0.707228, 1.37109, 2.69883, 5.3543, 10.6653", \
                        "0.376599, 0.70752, 1.37117, 2.69902, 5.35462, 10.666", \
                        "0.385568, 0.710298, 1.3716, 2.69919, 5.35481, 10.6658", \
                        "0.399674, 0.727762, 1.37807, 2.69995, 5.35513, 10.6663");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.293394, 0.538117, 1.02705, 2.00488, 3.96067, 7.87027", \
                        "0.299281, 0.537308, 1.02653, 2.00439, 3.95993, 7.87046", \
                        "0.340521, 0.552615, 1.02556, 2.00359, 3.95938, 7.87082", \
                        "0.463582, 0.640327, 1.05999, 2.00288, 3.95811, 7.86869", \
                        "0.723607, 0.890356, 1.24066, 2.07546, 3.95727, 7.86784", \
                        "1.16441, 1.39937, 1.74383, 2.44157, 4.10629, 7.86672");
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
                        "0.629432, 1.12413, 2.11313, 4.09141, 8.04702, 15.9591", \
                        "0.662434, 1.15585, 2.14444, 4.12216, 8.07726, 15.9891", \
                        "0.735452, 1.22416, 2.20929, 4.18527, 8.14017, 16.0506", \
                        "0.887476, 1.37332, 2.34839, 4.31657, 8.26711, 16.1755", \
                        "1.17049, 1.67775, 2.64975, 4.59742, 8.53144, 16.4311", \
                        "1.67159, 2.23656, 3.25822, 5.20298, 9.09573, 16.9613");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.192724, 0.322992, 0.58438, 1.10757, 2.15542, 4.25239", \
                        "0.236941, 0.364451, 0.624414, 1.1469, 2.1931, 4.28786", \
                        "0.334846, 0.45371, 0.707585, 1.22695, 2.27174, 4.36671", \
                        "0.522108, 0.650686, 0.887005, 1.39381, 2.43226, 4.52337", \
                        "0.852803, 1.01861, 1.28167, 1.75347, 2.76595, 4.84213", \
                        "1.46017, 1.67044, 2.01058, 2.54332, 3.48637, 5.51015");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.375275, 0.707113, 1.37098, 2.6988, 5.35429, 10.6658", \
                        "0.37531, 0.707146, 1.37097, 2.69885, 5.35441, 10.6653", \
                        "0.375449, 0.707228, 1.37109, 2.69883, 5.3543, 10.6653", \
                        "0.376599, 0.70752, 1.37117, 2.69902, 5.35462, 10.666", \
                        "0.385568, 0.710298, 1.3716, 2.69919, 5.35481, 10.6658", \
                        "0.399674, 0.727762, 1.37807, 2.69995, 5.35513, 10.6663");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.293394, 0.538117, 1.02705, 2.00488, 3.96067, 7.87027", \
                        "0.299281, 0.537308, 1.02653, 2.00439, 3.95993, 7.87046", \
                        "0.340521, 0.552615, 1.02556, 2.00359, 3.95938, 7.87082", \
                        "0.463582, 0.640327, 1.05999, 2.00288, 3.95811, 7.86869", \
                        "0.723607, 0.890356, 1.24066, 2.07546, 3.95727, 7.86784", \
                        "1.16441, 1.39937, 1.74383, 2.44157, 4.10629, 7.86672");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08793367, 0.1482609, 0.2692064, 0.5111936, 0.9951283, 1.96314", \
                        "0.09018154, 0.14946, 0.2698129, 0.5115126, 0.9954302, 1.963405", \
                        "0.09886955, 0.1547919, 0.2727196, 0.5130019, 0.9961395, 1.963816", \
                        "0.1221069, 0.1733329, 0.2842409, 0.5193658, 0.9994882, 1.965665", \
                        "0.1676028, 0.2202133, 0.3224578, 0.5432703, 1.012692, 1.972417", \
                        "0.2487693, 0.31009, 0.4164701, 0.6208233, 1.061392, 1.99939");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08990633, 0.1501596, 0.2704476, 0.5107726, 0.9912432, 1.951832", \
                        "0.09159082, 0.1509137, 0.2707685, 0.5108993, 0.991444, 1.951994", \
                        "0.0997742, 0.1557159, 0.273241, 0.5121202, 0.9918726, 1.95241", \
                        "0.1226609, 0.1738169, 0.2843335, 0.5181003, 0.9949389, 1.953809", \
                        "0.1680019, 0.2203342, 0.3221889, 0.5417608, 1.007933, 1.960611", \
                        "0.2488481, 0.3099618, 0.4157488, 0.6190896, 1.056733, 1.987684");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08808524, 0.1485422, 0.2695566, 0.5115821, 0.9955793, 1.963593", \
                        "0.08932999, 0.1491335, 0.2698035, 0.5116905, 0.9956751, 1.963546", \
                        "0.09512135, 0.152613, 0.2716084, 0.5125236, 0.9960995, 1.963833", \
                        "0.1114009, 0.1655876, 0.2795998, 0.5167935, 0.9981487, 1.965065", \
                        "0.1447217, 0.1990591, 0.3068835, 0.5338122, 1.007275, 1.969486", \
                        "0.2060575, 0.2654378, 0.3745647, 0.5896846, 1.042367, 1.988286");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09457227, 0.1537606, 0.2722633, 0.5092194, 0.9833228, 1.930819", \
                        "0.09670954, 0.1548409, 0.2727499, 0.5094361, 0.9832108, 1.930825", \
                        "0.1052748, 0.1600493, 0.2755041, 0.5107791, 0.9838174, 1.931446", \
                        "0.1283548, 0.178428, 0.2868863, 0.5169019, 0.9868825, 1.932594", \
                        "0.1737444, 0.224994, 0.3248193, 0.5406077, 0.9997247, 1.939029", \
                        "0.25447, 0.3142751, 0.4181208, 0.6176122, 1.048074, 1.965381");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.1174654;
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
                        "0.620855, 1.10686, 2.07746, 4.01773, 7.89841, 15.6609", \
                        "0.662187, 1.14611, 2.11604, 4.05589, 7.93441, 15.6963", \
                        "0.756447, 1.23237, 2.19695, 4.13445, 8.0128, 15.7724", \
                        "0.956537, 1.42516, 2.3733, 4.29895, 8.17166, 15.9287", \
                        "1.33097, 1.82516, 2.76297, 4.65544, 8.50306, 16.2459", \
                        "1.99472, 2.56384, 3.56192, 5.43876, 9.21991, 16.9113");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.201447, 0.340751, 0.620336, 1.17995, 2.30028, 4.54297", \
                        "0.243527, 0.379888, 0.657914, 1.21684, 2.33598, 4.57665", \
                        "0.337931, 0.465006, 0.736707, 1.29217, 2.40975, 4.64327", \
                        "0.520843, 0.655421, 0.907966, 1.45016, 2.56049, 4.79509", \
                        "0.84348, 1.01484, 1.28984, 1.79386, 2.87708, 5.09752", \
                        "1.43441, 1.65076, 2.00206, 2.55844, 3.56555, 5.73089");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.373991, 0.706405, 1.37165, 2.70223, 5.36337, 10.686", \
                        "0.374097, 0.706486, 1.37162, 2.70234, 5.36357, 10.6859", \
                        "0.374281, 0.7067, 1.37187, 2.70233, 5.36339, 10.6863", \
                        "0.37514, 0.706913, 1.37198, 2.70255, 5.36361, 10.6859", \
                        "0.383364, 0.709035, 1.37244, 2.70267, 5.36392, 10.6858", \
                        "0.401987, 0.726728, 1.37713, 2.70336, 5.36432, 10.6865");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.313646, 0.574999, 1.09729, 2.14184, 4.23131, 8.40973", \
                        "0.319455, 0.574329, 1.09694, 2.14175, 4.23136, 8.40979", \
                        "0.360837, 0.589417, 1.09635, 2.14133, 4.23093, 8.41006", \
                        "0.483858, 0.677478, 1.13038, 2.14099, 4.23062, 8.40908", \
                        "0.740786, 0.927306, 1.31176, 2.21292, 4.23048, 8.40943", \
                        "1.18069, 1.43342, 1.81463, 2.5808, 4.37819, 8.4093");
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
                        "0.620855, 1.10686, 2.07746, 4.01773, 7.89841, 15.6609", \
                        "0.662187, 1.14611, 2.11604, 4.05589, 7.93441, 15.6963", \
                        "0.756447, 1.23237, 2.19695, 4.13445, 8.0128, 15.7724", \
                        "0.956537, 1.42516, 2.3733, 4.29895, 8.17166, 15.9287", \
                        "1.33097, 1.82516, 2.76297, 4.65544, 8.50306, 16.2459", \
                        "1.99472, 2.56384, 3.56192, 5.43876, 9.21991, 16.9113");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.201447, 0.340751, 0.620336, 1.17995, 2.30028, 4.54297", \
                        "0.243527, 0.379888, 0.657914, 1.21684, 2.33598, 4.57665", \
                        "0.337931, 0.465006, 0.736707, 1.29217, 2.40975, 4.64327", \
                        "0.520843, 0.655421, 0.907966, 1.45016, 2.56049, 4.79509", \
                        "0.84348, 1.01484, 1.28984, 1.79386, 2.87708, 5.09752", \
                        "1.43441, 1.65076, 2.00206, 2.55844, 3.56555, 5.73089");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.373991, 0.706405, 1.37165, 2.70223, 5.36337, 10.686", \
                        "0.374097, 0.706486, 1.37162, 2.70234, 5.36357, 10.6859", \
                        "0.374281, 0.7067, 1.37187, 2.70233, 5.36339, 10.6863", \
                        "0.37514, 0.706913, 1.37198, 2.70255, 5.36361, 10.6859", \
                        "0.383364, 0.709035, 1.37244, 2.70267, 5.36392, 10.6858", \
                        "0.401987, 0.726728, 1.37713, 2.70336, 5.36432, 10.6865");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.313646, 0.574999, 1.09729, 2.14184, 4.23131, 8.40973", \
                        "0.319455, 0.574329, 1.09694, 2.14175, 4.23136, 8.40979", \
                        "0.360837, 0.589417, 1.09635, 2.14133, 4.23093, 8.41006", \
                        "0.483858, 0.677478, 1.13038, 2.14099, 4.23062, 8.40908", \
                        "0.740786, 0.927306, 1.31176, 2.21292, 4.23048, 8.40943", \
                        "1.18069, 1.43342, 1.81463, 2.5808, 4.37819, 8.4093");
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
                        "0.631124, 1.10951, 2.06579, 3.97764, 7.80302, 15.4538", \
                        "0.673687, 1.14967, 2.10487, 4.01648, 7.83969, 15.4887", \
                        "0.768994, 1.23708, 2.1866, 4.09544, 7.91789, 15.5671", \
                        "0.969657, 1.43067, 2.36383, 4.26046, 8.07687, 15.7227", \
                        "1.34411, 1.83101, 2.75381, 4.61721, 8.40807, 16.0393", \
                        "2.00711, 2.56843, 3.55257, 5.39987, 9.12395, 16.7032");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203568, 0.343385, 0.623358, 1.18432, 2.30521, 4.54828", \
                        "0.237988, 0.376176, 0.655355, 1.21541, 2.33584, 4.57831", \
                        "0.312623, 0.446062, 0.721474, 1.27936, 2.39937, 4.64038", \
                        "0.452936, 0.596277, 0.862531, 1.41224, 2.5275, 4.76629", \
                        "0.706002, 0.8744, 1.16367, 1.69566, 2.79404, 5.0239", \
                        "1.16612, 1.3743, 1.71707, 2.29853, 3.36217, 5.55764");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.385447, 0.714899, 1.37386, 2.69209, 5.3278, 10.5999", \
                        "0.385516, 0.714979, 1.37402, 2.69207, 5.328, 10.5993", \
                        "0.385645, 0.715056, 1.37407, 2.69201, 5.32808, 10.599", \
                        "0.386421, 0.715241, 1.37425, 2.69217, 5.32802, 10.5999", \
                        "0.394052, 0.717289, 1.37458, 2.69253, 5.3283, 10.6001", \
                        "0.412126, 0.734746, 1.37944, 2.69309, 5.32854, 10.6006");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.314597, 0.57553, 1.09775, 2.14234, 4.23194, 8.41038", \
                        "0.31818, 0.574867, 1.09719, 2.14207, 4.23176, 8.41009", \
                        "0.345035, 0.585023, 1.09683, 2.14158, 4.23116, 8.4102", \
                        "0.433316, 0.643803, 1.11998, 2.1414, 4.22978, 8.40884", \
                        "0.621246, 0.824956, 1.24249, 2.1906, 4.23051, 8.40768", \
                        "0.947136, 1.19289, 1.60785, 2.4403, 4.33175, 8.40973");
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
                        "0.631124, 1.10951, 2.06579, 3.97764, 7.80302, 15.4538", \
                        "0.673687, 1.14967, 2.10487, 4.01648, 7.83969, 15.4887", \
                        "0.768994, 1.23708, 2.1866, 4.09544, 7.91789, 15.5671", \
                        "0.969657, 1.43067, 2.36383, 4.26046, 8.07687, 15.7227", \
                        "1.34411, 1.83101, 2.75381, 4.61721, 8.40807, 16.0393", \
                        "2.00711, 2.56843, 3.55257, 5.39987, 9.12395, 16.7032");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203568, 0.343385, 0.623358, 1.18432, 2.30521, 4.54828", \
                        "0.237988, 0.376176, 0.655355, 1.21541, 2.33584, 4.57831", \
                        "0.312623, 0.446062, 0.721474, 1.27936, 2.39937, 4.64038", \
                        "0.452936, 0.596277, 0.862531, 1.41224, 2.5275, 4.76629", \
                        "0.706002, 0.8744, 1.16367, 1.69566, 2.79404, 5.0239", \
                        "1.16612, 1.3743, 1.71707, 2.29853, 3.36217, 5.55764");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.385447, 0.714899, 1.37386, 2.69209, 5.3278, 10.5999", \
                        "0.385516, 0.714979, 1.37402, 2.69207, 5.328, 10.5993", \
                        "0.385645, 0.715056, 1.37407, 2.69201, 5.32808, 10.599", \
                        "0.386421, 0.715241, 1.37425, 2.69217, 5.32802, 10.5999", \
                        "0.394052, 0.717289, 1.37458, 2.69253, 5.3283, 10.6001", \
                        "0.412126, 0.734746, 1.37944, 2.69309, 5.32854, 10.6006");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.314597, 0.57553, 1.09775, 2.14234, 4.23194, 8.41038", \
                        "0.31818, 0.574867, 1.09719, 2.14207, 4.23176, 8.41009", \
                        "0.345035, 0.585023, 1.09683, 2.14158, 4.23116, 8.4102", \
                        "0.433316, 0.643803, 1.11998, 2.1414, 4.22978, 8.40884", \
                        "0.621246, 0.824956, 1.24249, 2.1906, 4.23051, 8.40768", \
                        "0.947136, 1.19289, 1.60785, 2.4403, 4.33175, 8.40973");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08990633, 0.1501596, 0.2704476, 0.5107726, 0.9912432, 1.951832", \
                        "0.09159082, 0.1509137, 0.2707685, 0.5108993, 0.991444, 1.951994", \
                        "0.0997742, 0.1557159, 0.273241, 0.5121202, 0.9918726, 1.95241", \
                        "0.1226609, 0.1738169, 0.2843335, 0.5181003, 0.9949389, 1.953809", \
                        "0.1680019, 0.2203342, 0.3221889, 0.5417608, 1.007933, 1.960611", \
                        "0.2488481, 0.3099618, 0.4157488, 0.6190896, 1.056733, 1.987684");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08793367, 0.1482609, 0.2692064, 0.5111936, 0.9951283, 1.96314", \
                        "0.09018154, 0.14946, 0.2698129, 0.5115126, 0.9954302, 1.963405", \
                        "0.09886955, 0.1547919, 0.2727196, 0.5130019, 0.9961395, 1.963816", \
                        "0.1221069, 0.1733329, 0.2842409, 0.5193658, 0.9994882, 1.965665", \
                        "0.1676028, 0.2202133, 0.3224578, 0.5432703, 1.012692, 1.972417", \
                        "0.2487693, 0.31009, 0.4164701, 0.6208233, 1.061392, 1.99939");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09457227, 0.1537606, 0.2722633, 0.5092194, 0.9833228, 1.930819", \
                        "0.09670954, 0.1548409, 0.2727499, 0.5094361, 0.9832108, 1.930825", \
                        "0.1052748, 0.1600493, 0.2755041, 0.5107791, 0.9838174, 1.931446", \
                        "0.1283548, 0.178428, 0.2868863, 0.5169019, 0.9868825, 1.932594", \
                        "0.1737444, 0.224994, 0.3248193, 0.5406077, 0.9997247, 1.939029", \
                        "0.25447, 0.3142751, 0.4181208, 0.6176122, 1.048074, 1.965381");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08808524, 0.1485422, 0.2695566, 0.5115821, 0.9955793, 1.963593", \
                        "0.08932999, 0.1491335, 0.2698035, 0.5116905, 0.9956751, 1.963546", \
                        "0.09512135, 0.152613, 0.2716084, 0.5125236, 0.9960995, 1.963833", \
                        "0.1114009, 0.1655876, 0.2795998, 0.5167935, 0.9981487, 1.965065", \
                        "0.1447217, 0.1990591, 0.3068835, 0.5338122, 1.007275, 1.969486", \
                        "0.2060575, 0.2654378, 0.3745647, 0.5896846, 1.042367, 1.988286");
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
