/* zucas12t__tt_025C_1v80: written by zucas.char.liberty from ngspice runs (tt models, 25 C, 1.8 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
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
        cell_leakage_power : 0.8210817;
        leakage_power () {
            when : "!A";
            value : 0.003564512;
        }
        leakage_power () {
            when : "A";
            value : 0.8210817;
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
            capacitance : 0.005372433;
            rise_capacitance : 0.005373428;
            fall_capacitance : 0.005371439;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.2867799;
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
                        "0.165249, 0.276857, 0.500005, 0.946289, 1.83914, 3.6245", \
                        "0.20495, 0.316361, 0.539294, 0.98556, 1.8783, 3.66352", \
                        "0.280365, 0.396245, 0.61853, 1.06422, 1.9566, 3.74158", \
                        "0.383989, 0.545639, 0.778795, 1.2229, 2.11418, 3.89893", \
                        "0.514156, 0.749209, 1.07609, 1.54387, 2.4317, 4.21409", \
                        "0.671756, 1.00443, 1.47943, 2.13693, 3.07399, 4.84932");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.17969, 0.305626, 0.556582, 1.05811, 2.06289, 4.07244", \
                        "0.21735, 0.34335, 0.594636, 1.09629, 2.09946, 4.10792", \
                        "0.291136, 0.419498, 0.670652, 1.17271, 2.17562, 4.18043", \
                        "0.394605, 0.566216, 0.823812, 1.32525, 2.32881, 4.33455", \
                        "0.52394, 0.768886, 1.11623, 1.63245, 2.63451, 4.64101", \
                        "0.678194, 1.02186, 1.51724, 2.21609, 3.24974, 5.25304");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.177684, 0.344053, 0.676601, 1.34191, 2.67218, 5.33241", \
                        "0.185388, 0.344057, 0.676671, 1.34199, 2.67221, 5.33392", \
                        "0.227326, 0.361457, 0.676738, 1.34195, 2.67249, 5.33377", \
                        "0.329868, 0.447532, 0.7136, 1.34227, 2.67249, 5.33342", \
                        "0.493442, 0.651586, 0.887645, 1.41783, 2.67274, 5.333", \
                        "0.742882, 0.975057, 1.29467, 1.76789, 2.8264, 5.33555");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.178157, 0.345577, 0.680286, 1.34989, 2.6889, 5.36831", \
                        "0.182405, 0.34555, 0.680405, 1.35004, 2.68952, 5.36796", \
                        "0.217176, 0.356523, 0.680386, 1.35011, 2.68938, 5.3678", \
                        "0.30895, 0.42959, 0.705063, 1.34995, 2.68915, 5.3673", \
                        "0.452885, 0.612633, 0.854619, 1.40215, 2.68917, 5.36683", \
                        "0.673219, 0.897293, 1.21999, 1.70464, 2.79573, 5.36818");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09783423, 0.1789163, 0.3411785, 0.6652184, 1.313091, 2.609058", \
                        "0.09779841, 0.1789197, 0.3408679, 0.6652309, 1.313246, 2.609182", \
                        "0.09834548, 0.1791933, 0.3410906, 0.6651448, 1.313222, 2.609175", \
                        "0.1006923, 0.1807008, 0.3420053, 0.6654678, 1.313308, 2.609338", \
                        "0.1074493, 0.1857688, 0.3454239, 0.6676376, 1.314203, 2.609518", \
                        "0.1242056, 0.1996237, 0.3559356, 0.6748906, 1.318892, 2.611974");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.08321065, -0.163857, -0.3256302, -0.6494728, -1.297343, -2.593154", \
                        "-0.0836543, -0.1641735, -0.3258047, -0.6495662, -1.297386, -2.593181", \
                        "-0.08395367, -0.1645143, -0.3260741, -0.64972, -1.297485, -2.59321", \
                        "-0.08343974, -0.1644598, -0.3261992, -0.6498541, -1.297547, -2.593227", \
                        "-0.08058302, -0.1628253, -0.3254304, -0.6495483, -1.297414, -2.593178", \
                        "-0.07097859, -0.1565864, -0.3215563, -0.6473486, -1.296236, -2.592533");
                }
            }
        }
    }
    cell ("zucas12t__dcvs_and2_1") {
        area : 13.248;
        cell_leakage_power : 0.2063748;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.2011548;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.2013546;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.2063748;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.204906;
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
            capacitance : 0.002674258;
            rise_capacitance : 0.002677206;
            fall_capacitance : 0.002671311;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002457736;
            rise_capacitance : 0.002455111;
            fall_capacitance : 0.002460361;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.001925619;
            rise_capacitance : 0.001940372;
            fall_capacitance : 0.001910867;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.002002594;
            rise_capacitance : 0.002000872;
            fall_capacitance : 0.002004317;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.09255783;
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
                        "1.20927, 2.24697, 4.32104, 8.46824, 16.7636, 33.3547", \
                        "1.24529, 2.28218, 4.35624, 8.50358, 16.7972, 33.3867", \
                        "1.32489, 2.35668, 4.42827, 8.5749, 16.8687, 33.4518", \
                        "1.50284, 2.5193, 4.57979, 8.72061, 17.0123, 33.5991", \
                        "1.86734, 2.87885, 4.90848, 9.02621, 17.3054, 33.8873", \
                        "2.5204, 3.60513, 5.63108, 9.68702, 17.9191, 34.4749");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.205342, 0.353569, 0.650369, 1.24397, 2.43316, 4.81304", \
                        "0.246243, 0.393178, 0.689438, 1.28294, 2.47039, 4.84819", \
                        "0.333075, 0.475328, 0.768779, 1.36111, 2.54822, 4.92517", \
                        "0.485555, 0.649451, 0.933489, 1.51996, 2.70477, 5.08078", \
                        "0.722423, 0.948743, 1.28192, 1.84972, 3.0223, 5.3919", \
                        "1.11071, 1.41464, 1.87469, 2.54674, 3.6822, 6.0268");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.839368, 1.60552, 3.13801, 6.20311, 12.3333, 24.5936", \
                        "0.839486, 1.60562, 3.13805, 6.20311, 12.3334, 24.5938", \
                        "0.839616, 1.60575, 3.13819, 6.20322, 12.3334, 24.5939", \
                        "0.839856, 1.60591, 3.13835, 6.20339, 12.3336, 24.5939", \
                        "0.841938, 1.60635, 3.13861, 6.20367, 12.3338, 24.5941", \
                        "0.85861, 1.61113, 3.13946, 6.20398, 12.3343, 24.5947");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.255008, 0.48431, 0.942633, 1.85917, 3.69154, 7.35759", \
                        "0.258485, 0.484007, 0.942364, 1.85893, 3.69225, 7.35822", \
                        "0.29282, 0.492565, 0.942234, 1.85884, 3.69157, 7.35853", \
                        "0.407693, 0.565104, 0.96121, 1.85832, 3.69112, 7.35739", \
                        "0.643485, 0.79833, 1.11009, 1.8986, 3.6906, 7.35745", \
                        "1.05307, 1.26325, 1.57947, 2.2003, 3.77294, 7.35606");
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
                        "1.20927, 2.24697, 4.32104, 8.46824, 16.7636, 33.3547", \
                        "1.24529, 2.28218, 4.35624, 8.50358, 16.7972, 33.3867", \
                        "1.32489, 2.35668, 4.42827, 8.5749, 16.8687, 33.4518", \
                        "1.50284, 2.5193, 4.57979, 8.72061, 17.0123, 33.5991", \
                        "1.86734, 2.87885, 4.90848, 9.02621, 17.3054, 33.8873", \
                        "2.5204, 3.60513, 5.63108, 9.68702, 17.9191, 34.4749");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.205342, 0.353569, 0.650369, 1.24397, 2.43316, 4.81304", \
                        "0.246243, 0.393178, 0.689438, 1.28294, 2.47039, 4.84819", \
                        "0.333075, 0.475328, 0.768779, 1.36111, 2.54822, 4.92517", \
                        "0.485555, 0.649451, 0.933489, 1.51996, 2.70477, 5.08078", \
                        "0.722423, 0.948743, 1.28192, 1.84972, 3.0223, 5.3919", \
                        "1.11071, 1.41464, 1.87469, 2.54674, 3.6822, 6.0268");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.839368, 1.60552, 3.13801, 6.20311, 12.3333, 24.5936", \
                        "0.839486, 1.60562, 3.13805, 6.20311, 12.3334, 24.5938", \
                        "0.839616, 1.60575, 3.13819, 6.20322, 12.3334, 24.5939", \
                        "0.839856, 1.60591, 3.13835, 6.20339, 12.3336, 24.5939", \
                        "0.841938, 1.60635, 3.13861, 6.20367, 12.3338, 24.5941", \
                        "0.85861, 1.61113, 3.13946, 6.20398, 12.3343, 24.5947");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.255008, 0.48431, 0.942633, 1.85917, 3.69154, 7.35759", \
                        "0.258485, 0.484007, 0.942364, 1.85893, 3.69225, 7.35822", \
                        "0.29282, 0.492565, 0.942234, 1.85884, 3.69157, 7.35853", \
                        "0.407693, 0.565104, 0.96121, 1.85832, 3.69112, 7.35739", \
                        "0.643485, 0.79833, 1.11009, 1.8986, 3.6906, 7.35745", \
                        "1.05307, 1.26325, 1.57947, 2.2003, 3.77294, 7.35606");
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
                        "1.21007, 2.24802, 4.32238, 8.47068, 16.7657, 33.3577", \
                        "1.24035, 2.27811, 4.35278, 8.50091, 16.7966, 33.3884", \
                        "1.30605, 2.34107, 4.41459, 8.56248, 16.858, 33.4475", \
                        "1.44872, 2.47571, 4.54302, 8.68781, 16.982, 33.5713", \
                        "1.73586, 2.76418, 4.81554, 8.94722, 17.2344, 33.8215", \
                        "2.25276, 3.33727, 5.39546, 9.49548, 17.7558, 34.3277");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.204642, 0.352852, 0.649654, 1.24348, 2.43164, 4.81186", \
                        "0.245598, 0.392501, 0.68876, 1.28231, 2.46985, 4.84773", \
                        "0.33249, 0.474712, 0.768153, 1.36052, 2.54775, 4.92492", \
                        "0.485061, 0.648945, 0.932963, 1.51946, 2.70437, 5.08061", \
                        "0.722467, 0.948539, 1.28159, 1.84937, 3.02205, 5.39188", \
                        "1.11277, 1.41571, 1.87507, 2.54676, 3.68222, 6.02703");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.839391, 1.60553, 3.13804, 6.20313, 12.3334, 24.5937", \
                        "0.839493, 1.60562, 3.13807, 6.20312, 12.3334, 24.5938", \
                        "0.839596, 1.60572, 3.1381, 6.2031, 12.3333, 24.5939", \
                        "0.839787, 1.60583, 3.13825, 6.20327, 12.3335, 24.5937", \
                        "0.842211, 1.60618, 3.13835, 6.20332, 12.3336, 24.594", \
                        "0.859188, 1.61206, 3.13906, 6.20354, 12.3337, 24.5941");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253994, 0.483234, 0.941596, 1.85816, 3.69081, 7.35727", \
                        "0.257642, 0.483105, 0.941475, 1.8581, 3.69156, 7.35803", \
                        "0.292268, 0.491925, 0.941488, 1.85816, 3.69107, 7.35842", \
                        "0.407475, 0.564772, 0.960788, 1.85789, 3.69086, 7.35758", \
                        "0.644206, 0.798536, 1.11017, 1.89869, 3.69081, 7.35808", \
                        "1.05706, 1.26529, 1.58046, 2.20111, 3.77395, 7.35748");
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
                        "1.21007, 2.24802, 4.32238, 8.47068, 16.7657, 33.3577", \
                        "1.24035, 2.27811, 4.35278, 8.50091, 16.7966, 33.3884", \
                        "1.30605, 2.34107, 4.41459, 8.56248, 16.858, 33.4475", \
                        "1.44872, 2.47571, 4.54302, 8.68781, 16.982, 33.5713", \
                        "1.73586, 2.76418, 4.81554, 8.94722, 17.2344, 33.8215", \
                        "2.25276, 3.33727, 5.39546, 9.49548, 17.7558, 34.3277");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.204642, 0.352852, 0.649654, 1.24348, 2.43164, 4.81186", \
                        "0.245598, 0.392501, 0.68876, 1.28231, 2.46985, 4.84773", \
                        "0.33249, 0.474712, 0.768153, 1.36052, 2.54775, 4.92492", \
                        "0.485061, 0.648945, 0.932963, 1.51946, 2.70437, 5.08061", \
                        "0.722467, 0.948539, 1.28159, 1.84937, 3.02205, 5.39188", \
                        "1.11277, 1.41571, 1.87507, 2.54676, 3.68222, 6.02703");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.839391, 1.60553, 3.13804, 6.20313, 12.3334, 24.5937", \
                        "0.839493, 1.60562, 3.13807, 6.20312, 12.3334, 24.5938", \
                        "0.839596, 1.60572, 3.1381, 6.2031, 12.3333, 24.5939", \
                        "0.839787, 1.60583, 3.13825, 6.20327, 12.3335, 24.5937", \
                        "0.842211, 1.60618, 3.13835, 6.20332, 12.3336, 24.594", \
                        "0.859188, 1.61206, 3.13906, 6.20354, 12.3337, 24.5941");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253994, 0.483234, 0.941596, 1.85816, 3.69081, 7.35727", \
                        "0.257642, 0.483105, 0.941475, 1.8581, 3.69156, 7.35803", \
                        "0.292268, 0.491925, 0.941488, 1.85816, 3.69107, 7.35842", \
                        "0.407475, 0.564772, 0.960788, 1.85789, 3.69086, 7.35758", \
                        "0.644206, 0.798536, 1.11017, 1.89869, 3.69081, 7.35808", \
                        "1.05706, 1.26529, 1.58046, 2.20111, 3.77395, 7.35748");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07126455, 0.1245415, 0.2309603, 0.4436841, 0.8690963, 1.719705", \
                        "0.07144627, 0.1245464, 0.2309064, 0.4436199, 0.8689526, 1.719668", \
                        "0.07321036, 0.1253403, 0.2311974, 0.4436748, 0.8689435, 1.719677", \
                        "0.08029263, 0.129466, 0.2332243, 0.4445481, 0.8692583, 1.719723", \
                        "0.09872735, 0.144325, 0.2420714, 0.4490391, 0.8712745, 1.720389", \
                        "0.1339137, 0.1813735, 0.2724626, 0.4673272, 0.8806886, 1.724718");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05489958, 0.0940019, 0.172182, 0.3285567, 0.6411337, 1.266304", \
                        "0.05540294, 0.09422531, 0.1722603, 0.3285146, 0.6411681, 1.266274", \
                        "0.05803905, 0.09565613, 0.1729484, 0.3288027, 0.6411727, 1.266394", \
                        "0.06615369, 0.1015786, 0.1762598, 0.3304425, 0.6419058, 1.266497", \
                        "0.08235186, 0.1182979, 0.1887534, 0.3375163, 0.6454513, 1.268099", \
                        "0.1109467, 0.1506494, 0.2226387, 0.3631577, 0.66005, 1.27548");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07138468, 0.1246804, 0.2311068, 0.4438356, 0.8692029, 1.719884", \
                        "0.07144828, 0.1246551, 0.2310698, 0.4438155, 0.869203, 1.719893", \
                        "0.07267534, 0.1252175, 0.2313054, 0.4439069, 0.8692468, 1.719938", \
                        "0.07777295, 0.1282693, 0.2328728, 0.4446727, 0.8696168, 1.720172", \
                        "0.09117936, 0.1391476, 0.2395769, 0.4482456, 0.871435, 1.721063", \
                        "0.1178122, 0.1663582, 0.2620076, 0.4622587, 0.8790401, 1.724969");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05687019, 0.09589949, 0.174039, 0.3303275, 0.6429334, 1.268084", \
                        "0.05761127, 0.09629319, 0.1742409, 0.33046, 0.6430235, 1.268164", \
                        "0.06058509, 0.09802501, 0.1751676, 0.3309295, 0.6432749, 1.26839", \
                        "0.06910179, 0.1043845, 0.1788866, 0.3329189, 0.6442923, 1.268875", \
                        "0.08582474, 0.1216862, 0.1920149, 0.3406141, 0.6484234, 1.271017", \
                        "0.1152205, 0.1549016, 0.2268477, 0.3672811, 0.6640655, 1.279414");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.0669144;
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
                        "0.916096, 1.69321, 3.24641, 6.35218, 12.5646, 24.9911", \
                        "0.954975, 1.73141, 3.28454, 6.39026, 12.6015, 25.0256", \
                        "1.03866, 1.8112, 3.36212, 6.46717, 12.6781, 25.1024", \
                        "1.20995, 1.98152, 3.5239, 6.62366, 12.8328, 25.2559", \
                        "1.50794, 2.32424, 3.86747, 6.94937, 13.1467, 25.5637", \
                        "1.99583, 2.91289, 4.55261, 7.63949, 13.8003, 26.1928");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.333926, 0.603028, 1.14136, 2.21811, 4.37276, 8.68374", \
                        "0.372173, 0.639936, 1.17776, 2.25427, 4.40745, 8.71616", \
                        "0.454558, 0.717021, 1.25185, 2.32707, 4.4799, 8.78177", \
                        "0.636056, 0.882983, 1.4066, 2.47553, 4.62573, 8.93114", \
                        "0.961969, 1.2463, 1.7398, 2.78573, 4.92297, 9.22327", \
                        "1.52027, 1.88961, 2.46633, 3.45343, 5.54394, 9.81789");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.779984, 1.50172, 2.94528, 5.83242, 11.6067, 23.1554", \
                        "0.780022, 1.50176, 2.94528, 5.83245, 11.6068, 23.1556", \
                        "0.780091, 1.50181, 2.94535, 5.83248, 11.6069, 23.1556", \
                        "0.780433, 1.5019, 2.94541, 5.83256, 11.6068, 23.1555", \
                        "0.784984, 1.50265, 2.94554, 5.83266, 11.6069, 23.1558", \
                        "0.801593, 1.51232, 2.94719, 5.83291, 11.6072, 23.1559");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.533325, 1.0083, 1.95774, 3.85639, 7.65342, 15.2474", \
                        "0.532098, 1.00742, 1.95715, 3.85576, 7.65294, 15.2465", \
                        "0.546065, 1.00608, 1.95604, 3.85515, 7.65232, 15.2467", \
                        "0.632599, 1.03885, 1.95445, 3.85379, 7.65125, 15.2458", \
                        "0.884021, 1.21859, 2.02507, 3.85168, 7.64924, 15.2437", \
                        "1.38484, 1.72526, 2.3911, 3.9978, 7.64597, 15.2396");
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
                        "0.916096, 1.69321, 3.24641, 6.35218, 12.5646, 24.9911", \
                        "0.954975, 1.73141, 3.28454, 6.39026, 12.6015, 25.0256", \
                        "1.03866, 1.8112, 3.36212, 6.46717, 12.6781, 25.1024", \
                        "1.20995, 1.98152, 3.5239, 6.62366, 12.8328, 25.2559", \
                        "1.50794, 2.32424, 3.86747, 6.94937, 13.1467, 25.5637", \
                        "1.99583, 2.91289, 4.55261, 7.63949, 13.8003, 26.1928");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.333926, 0.603028, 1.14136, 2.21811, 4.37276, 8.68374", \
                        "0.372173, 0.639936, 1.17776, 2.25427, 4.40745, 8.71616", \
                        "0.454558, 0.717021, 1.25185, 2.32707, 4.4799, 8.78177", \
                        "0.636056, 0.882983, 1.4066, 2.47553, 4.62573, 8.93114", \
                        "0.961969, 1.2463, 1.7398, 2.78573, 4.92297, 9.22327", \
                        "1.52027, 1.88961, 2.46633, 3.45343, 5.54394, 9.81789");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.779984, 1.50172, 2.94528, 5.83242, 11.6067, 23.1554", \
                        "0.780022, 1.50176, 2.94528, 5.83245, 11.6068, 23.1556", \
                        "0.780091, 1.50181, 2.94535, 5.83248, 11.6069, 23.1556", \
                        "0.780433, 1.5019, 2.94541, 5.83256, 11.6068, 23.1555", \
                        "0.784984, 1.50265, 2.94554, 5.83266, 11.6069, 23.1558", \
                        "0.801593, 1.51232, 2.94719, 5.83291, 11.6072, 23.1559");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.533325, 1.0083, 1.95774, 3.85639, 7.65342, 15.2474", \
                        "0.532098, 1.00742, 1.95715, 3.85576, 7.65294, 15.2465", \
                        "0.546065, 1.00608, 1.95604, 3.85515, 7.65232, 15.2467", \
                        "0.632599, 1.03885, 1.95445, 3.85379, 7.65125, 15.2458", \
                        "0.884021, 1.21859, 2.02507, 3.85168, 7.64924, 15.2437", \
                        "1.38484, 1.72526, 2.3911, 3.9978, 7.64597, 15.2396");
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
                        "0.931888, 1.70857, 3.26152, 6.367, 12.5786, 25.0053", \
                        "0.972042, 1.74769, 3.30032, 6.40588, 12.6167, 25.0412", \
                        "1.05754, 1.82912, 3.3792, 6.48377, 12.6946, 25.1187", \
                        "1.23092, 2.00179, 3.54321, 6.6422, 12.8509, 25.2743", \
                        "1.53158, 2.34758, 3.89024, 6.97131, 13.1681, 25.5851", \
                        "2.02488, 2.94088, 4.5804, 7.66702, 13.8274, 26.2198");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.335133, 0.6045, 1.14314, 2.22101, 4.37547, 8.68698", \
                        "0.367298, 0.635921, 1.17437, 2.25164, 4.40672, 8.71778", \
                        "0.435133, 0.700776, 1.23751, 2.31403, 4.46844, 8.77719", \
                        "0.577834, 0.837553, 1.3678, 2.44072, 4.59329, 8.90151", \
                        "0.834121, 1.12283, 1.64256, 2.70198, 4.84715, 9.15246", \
                        "1.28045, 1.6311, 2.21275, 3.25263, 5.37041, 9.65998");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.796777, 1.51876, 2.96266, 5.8502, 11.6248, 23.1739", \
                        "0.796792, 1.51879, 2.96264, 5.85012, 11.6248, 23.1742", \
                        "0.79681, 1.51881, 2.96269, 5.85012, 11.6249, 23.1742", \
                        "0.797082, 1.51885, 2.96269, 5.85012, 11.6249, 23.174", \
                        "0.800986, 1.51951, 2.96276, 5.85018, 11.625, 23.1742", \
                        "0.816117, 1.52825, 2.96422, 5.85037, 11.6249, 23.1741");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.533113, 1.00807, 1.95753, 3.85616, 7.6531, 15.2473", \
                        "0.532218, 1.00739, 1.95712, 3.85573, 7.65304, 15.2466", \
                        "0.541718, 1.00673, 1.95644, 3.85535, 7.65278, 15.2468", \
                        "0.59917, 1.02925, 1.95629, 3.85475, 7.65242, 15.2466", \
                        "0.780203, 1.14999, 2.00481, 3.85566, 7.65153, 15.2457", \
                        "1.145, 1.51499, 2.25208, 3.95637, 7.65468, 15.2453");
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
                        "0.931888, 1.70857, 3.26152, 6.367, 12.5786, 25.0053", \
                        "0.972042, 1.74769, 3.30032, 6.40588, 12.6167, 25.0412", \
                        "1.05754, 1.82912, 3.3792, 6.48377, 12.6946, 25.1187", \
                        "1.23092, 2.00179, 3.54321, 6.6422, 12.8509, 25.2743", \
                        "1.53158, 2.34758, 3.89024, 6.97131, 13.1681, 25.5851", \
                        "2.02488, 2.94088, 4.5804, 7.66702, 13.8274, 26.2198");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.335133, 0.6045, 1.14314, 2.22101, 4.37547, 8.68698", \
                        "0.367298, 0.635921, 1.17437, 2.25164, 4.40672, 8.71778", \
                        "0.435133, 0.700776, 1.23751, 2.31403, 4.46844, 8.77719", \
                        "0.577834, 0.837553, 1.3678, 2.44072, 4.59329, 8.90151", \
                        "0.834121, 1.12283, 1.64256, 2.70198, 4.84715, 9.15246", \
                        "1.28045, 1.6311, 2.21275, 3.25263, 5.37041, 9.65998");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.796777, 1.51876, 2.96266, 5.8502, 11.6248, 23.1739", \
                        "0.796792, 1.51879, 2.96264, 5.85012, 11.6248, 23.1742", \
                        "0.79681, 1.51881, 2.96269, 5.85012, 11.6249, 23.1742", \
                        "0.797082, 1.51885, 2.96269, 5.85012, 11.6249, 23.174", \
                        "0.800986, 1.51951, 2.96276, 5.85018, 11.625, 23.1742", \
                        "0.816117, 1.52825, 2.96422, 5.85037, 11.6249, 23.1741");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.533113, 1.00807, 1.95753, 3.85616, 7.6531, 15.2473", \
                        "0.532218, 1.00739, 1.95712, 3.85573, 7.65304, 15.2466", \
                        "0.541718, 1.00673, 1.95644, 3.85535, 7.65278, 15.2468", \
                        "0.59917, 1.02925, 1.95629, 3.85475, 7.65242, 15.2466", \
                        "0.780203, 1.14999, 2.00481, 3.85566, 7.65153, 15.2457", \
                        "1.145, 1.51499, 2.25208, 3.95637, 7.65468, 15.2453");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05489958, 0.0940019, 0.172182, 0.3285567, 0.6411337, 1.266304", \
                        "0.05540294, 0.09422531, 0.1722603, 0.3285146, 0.6411681, 1.266274", \
                        "0.05803905, 0.09565613, 0.1729484, 0.3288027, 0.6411727, 1.266394", \
                        "0.06615369, 0.1015786, 0.1762598, 0.3304425, 0.6419058, 1.266497", \
                        "0.08235186, 0.1182979, 0.1887534, 0.3375163, 0.6454513, 1.268099", \
                        "0.1109467, 0.1506494, 0.2226387, 0.3631577, 0.66005, 1.27548");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07126455, 0.1245415, 0.2309603, 0.4436841, 0.8690963, 1.719705", \
                        "0.07144627, 0.1245464, 0.2309064, 0.4436199, 0.8689526, 1.719668", \
                        "0.07321036, 0.1253403, 0.2311974, 0.4436748, 0.8689435, 1.719677", \
                        "0.08029263, 0.129466, 0.2332243, 0.4445481, 0.8692583, 1.719723", \
                        "0.09872735, 0.144325, 0.2420714, 0.4490391, 0.8712745, 1.720389", \
                        "0.1339137, 0.1813735, 0.2724626, 0.4673272, 0.8806886, 1.724718");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05687019, 0.09589949, 0.174039, 0.3303275, 0.6429334, 1.268084", \
                        "0.05761127, 0.09629319, 0.1742409, 0.33046, 0.6430235, 1.268164", \
                        "0.06058509, 0.09802501, 0.1751676, 0.3309295, 0.6432749, 1.26839", \
                        "0.06910179, 0.1043845, 0.1788866, 0.3329189, 0.6442923, 1.268875", \
                        "0.08582474, 0.1216862, 0.1920149, 0.3406141, 0.6484234, 1.271017", \
                        "0.1152205, 0.1549016, 0.2268477, 0.3672811, 0.6640655, 1.279414");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07138468, 0.1246804, 0.2311068, 0.4438356, 0.8692029, 1.719884", \
                        "0.07144828, 0.1246551, 0.2310698, 0.4438155, 0.869203, 1.719893", \
                        "0.07267534, 0.1252175, 0.2313054, 0.4439069, 0.8692468, 1.719938", \
                        "0.07777295, 0.1282693, 0.2328728, 0.4446727, 0.8696168, 1.720172", \
                        "0.09117936, 0.1391476, 0.2395769, 0.4482456, 0.871435, 1.721063", \
                        "0.1178122, 0.1663582, 0.2620076, 0.4622587, 0.8790401, 1.724969");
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
