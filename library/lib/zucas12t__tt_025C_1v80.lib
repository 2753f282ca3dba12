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
            value : 0.003564656;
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
            capacitance : 0.005112008;
            rise_capacitance : 0.005112561;
            fall_capacitance : 0.005111456;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.284069;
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
                        "0.165547, 0.277691, 0.501867, 0.950432, 1.84744, 3.64126", \
                        "0.205197, 0.317139, 0.541159, 0.989536, 1.88651, 3.68056", \
                        "0.280509, 0.396916, 0.620265, 1.06812, 1.96477, 3.75872", \
                        "0.384079, 0.546194, 0.780332, 1.22663, 2.12214, 3.91546", \
                        "0.514249, 0.749812, 1.07747, 1.54713, 2.43934, 4.23017", \
                        "0.671949, 1.00526, 1.48108, 2.13997, 3.08072, 4.86476");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.178708, 0.304136, 0.554105, 1.05373, 2.05464, 4.05643", \
                        "0.216432, 0.341911, 0.592222, 1.09191, 2.0912, 4.09203", \
                        "0.290215, 0.418155, 0.668308, 1.1684, 2.16743, 4.1646", \
                        "0.393461, 0.56486, 0.821621, 1.3211, 2.32076, 4.31875", \
                        "0.522464, 0.767229, 1.11402, 1.62857, 2.62669, 4.62548", \
                        "0.676232, 1.01972, 1.51455, 2.21219, 3.24247, 5.23792");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.178931, 0.346911, 0.682798, 1.35454, 2.69808, 5.38584", \
                        "0.18667, 0.346983, 0.682716, 1.35467, 2.69815, 5.38557", \
                        "0.228495, 0.364322, 0.682957, 1.35472, 2.69783, 5.38435", \
                        "0.330594, 0.44996, 0.719416, 1.35486, 2.69782, 5.38433", \
                        "0.493636, 0.653214, 0.892759, 1.43026, 2.69893, 5.38494", \
                        "0.74238, 0.975826, 1.2981, 1.77842, 2.85132, 5.38775");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.175801, 0.341315, 0.672315, 1.33438, 2.65898, 5.30711", \
                        "0.180234, 0.341262, 0.672429, 1.33428, 2.65861, 5.30786", \
                        "0.215162, 0.352558, 0.67228, 1.33444, 2.65899, 5.30786", \
                        "0.307376, 0.425926, 0.697254, 1.33469, 2.65905, 5.30781", \
                        "0.451483, 0.609866, 0.847512, 1.38734, 2.65878, 5.30761", \
                        "0.67179, 0.895022, 1.21488, 1.6907, 2.7668, 5.30657");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.09729886, 0.1783846, 0.3406716, 0.6646539, 1.312562, 2.608531", \
                        "0.09726464, 0.1783841, 0.3403337, 0.6646996, 1.312721, 2.608655", \
                        "0.09782442, 0.1786596, 0.3405534, 0.6646097, 1.31268, 2.60864", \
                        "0.1001999, 0.1801904, 0.3414733, 0.6649286, 1.312765, 2.608795", \
                        "0.1069983, 0.1853034, 0.3449315, 0.6671129, 1.31366, 2.608975", \
                        "0.1238014, 0.1992267, 0.3555242, 0.6744324, 1.318385, 2.611413");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "-0.08320754, -0.1638718, -0.3256501, -0.6495026, -1.29738, -2.593193", \
                        "-0.08362975, -0.1641718, -0.3258239, -0.6495958, -1.297421, -2.593226", \
                        "-0.08390869, -0.1644915, -0.3260752, -0.64974, -1.297515, -2.593246", \
                        "-0.08338226, -0.1644184, -0.3261808, -0.6498603, -1.297572, -2.593265", \
                        "-0.08051868, -0.1627757, -0.3253976, -0.6495392, -1.297429, -2.593212", \
                        "-0.07089683, -0.1565367, -0.3215241, -0.6473339, -1.296246, -2.592568");
                }
            }
        }
    }
    cell ("zucas12t__dcvs_and2_1") {
        area : 13.248;
        cell_leakage_power : 0.2063744;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.2011526;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.2013542;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.2063744;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.2049165;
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
            capacitance : 0.002108939;
            rise_capacitance : 0.002111072;
            fall_capacitance : 0.002106806;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002239958;
            rise_capacitance : 0.002237728;
            fall_capacitance : 0.002242189;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.001726867;
            rise_capacitance : 0.001741106;
            fall_capacitance : 0.001712628;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.001911069;
            rise_capacitance : 0.001909511;
            fall_capacitance : 0.001912628;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.09427737;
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
                        "1.18847, 2.22535, 4.29791, 8.44223, 16.732, 33.3116", \
                        "1.22469, 2.26071, 4.33322, 8.47763, 16.7655, 33.3435", \
                        "1.30457, 2.33543, 4.40542, 8.54905, 16.8371, 33.4087", \
                        "1.48298, 2.49841, 4.55722, 8.69496, 16.9808, 33.5561", \
                        "1.84834, 2.8587, 4.88641, 9.00095, 17.2741, 33.8445", \
                        "2.50275, 3.58703, 5.61031, 9.66252, 17.8884, 34.4324");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203814, 0.353215, 0.652409, 1.25089, 2.44924, 4.84823", \
                        "0.24479, 0.392842, 0.691458, 1.28976, 2.48686, 4.88403", \
                        "0.331777, 0.475063, 0.770823, 1.36793, 2.56453, 4.96084", \
                        "0.484045, 0.649413, 0.935631, 1.52674, 2.72114, 5.11628", \
                        "0.72123, 0.949385, 1.2845, 1.85666, 3.03859, 5.42734", \
                        "1.11138, 1.41746, 1.87975, 2.55457, 3.69879, 6.06215");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.818649, 1.57883, 3.09937, 6.1405, 12.2229, 24.3877", \
                        "0.818769, 1.57892, 3.09943, 6.14058, 12.223, 24.3878", \
                        "0.818896, 1.57905, 3.09955, 6.14063, 12.223, 24.3876", \
                        "0.819144, 1.57926, 3.09971, 6.14077, 12.2232, 24.3879", \
                        "0.821303, 1.5797, 3.09999, 6.1411, 12.2234, 24.3879", \
                        "0.838151, 1.58451, 3.10085, 6.14147, 12.2238, 24.3885");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.254371, 0.487696, 0.954012, 1.88656, 3.75155, 7.48226", \
                        "0.257991, 0.487457, 0.953949, 1.88647, 3.75161, 7.48122", \
                        "0.292718, 0.496096, 0.953621, 1.88632, 3.75138, 7.48162", \
                        "0.407548, 0.568734, 0.972627, 1.88606, 3.75117, 7.48146", \
                        "0.641819, 0.801064, 1.12077, 1.92557, 3.75094, 7.48053", \
                        "1.04892, 1.26412, 1.5879, 2.2253, 3.83096, 7.48088");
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
                        "1.18847, 2.22535, 4.29791, 8.44223, 16.732, 33.3116", \
                        "1.22469, 2.26071, 4.33322, 8.47763, 16.7655, 33.3435", \
                        "1.30457, 2.33543, 4.40542, 8.54905, 16.8371, 33.4087", \
                        "1.48298, 2.49841, 4.55722, 8.69496, 16.9808, 33.5561", \
                        "1.84834, 2.8587, 4.88641, 9.00095, 17.2741, 33.8445", \
                        "2.50275, 3.58703, 5.61031, 9.66252, 17.8884, 34.4324");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203814, 0.353215, 0.652409, 1.25089, 2.44924, 4.84823", \
                        "0.24479, 0.392842, 0.691458, 1.28976, 2.48686, 4.88403", \
                        "0.331777, 0.475063, 0.770823, 1.36793, 2.56453, 4.96084", \
                        "0.484045, 0.649413, 0.935631, 1.52674, 2.72114, 5.11628", \
                        "0.72123, 0.949385, 1.2845, 1.85666, 3.03859, 5.42734", \
                        "1.11138, 1.41746, 1.87975, 2.55457, 3.69879, 6.06215");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.818649, 1.57883, 3.09937, 6.1405, 12.2229, 24.3877", \
                        "0.818769, 1.57892, 3.09943, 6.14058, 12.223, 24.3878", \
                        "0.818896, 1.57905, 3.09955, 6.14063, 12.223, 24.3876", \
                        "0.819144, 1.57926, 3.09971, 6.14077, 12.2232, 24.3879", \
                        "0.821303, 1.5797, 3.09999, 6.1411, 12.2234, 24.3879", \
                        "0.838151, 1.58451, 3.10085, 6.14147, 12.2238, 24.3885");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.254371, 0.487696, 0.954012, 1.88656, 3.75155, 7.48226", \
                        "0.257991, 0.487457, 0.953949, 1.88647, 3.75161, 7.48122", \
                        "0.292718, 0.496096, 0.953621, 1.88632, 3.75138, 7.48162", \
                        "0.407548, 0.568734, 0.972627, 1.88606, 3.75117, 7.48146", \
                        "0.641819, 0.801064, 1.12077, 1.92557, 3.75094, 7.48053", \
                        "1.04892, 1.26412, 1.5879, 2.2253, 3.83096, 7.48088");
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
                        "1.18996, 2.22709, 4.29995, 8.44512, 16.7347, 33.3153", \
                        "1.22042, 2.25732, 4.33045, 8.47564, 16.7657, 33.346", \
                        "1.28637, 2.32049, 4.39241, 8.53731, 16.827, 33.4052", \
                        "1.42943, 2.45544, 4.5211, 8.66285, 16.9512, 33.529", \
                        "1.71731, 2.74455, 4.79405, 8.92256, 17.2038, 33.7793", \
                        "2.23537, 3.31925, 5.37512, 9.47151, 17.7256, 34.2858");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203312, 0.352692, 0.651893, 1.25048, 2.44833, 4.84757", \
                        "0.244335, 0.392356, 0.690972, 1.28932, 2.48653, 4.88375", \
                        "0.331386, 0.474642, 0.770392, 1.36753, 2.56425, 4.96078", \
                        "0.483785, 0.649107, 0.935303, 1.52643, 2.72094, 5.11632", \
                        "0.721582, 0.949428, 1.28438, 1.85652, 3.03854, 5.42753", \
                        "1.11388, 1.41887, 1.8804, 2.5548, 3.69902, 6.0626");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.818681, 1.57888, 3.0994, 6.14053, 12.223, 24.3877", \
                        "0.818778, 1.57895, 3.09943, 6.14059, 12.223, 24.3878", \
                        "0.818879, 1.57902, 3.09953, 6.14062, 12.223, 24.3876", \
                        "0.819074, 1.57915, 3.09963, 6.14074, 12.2231, 24.3876", \
                        "0.821627, 1.57952, 3.09972, 6.1408, 12.2232, 24.3878", \
                        "0.838621, 1.58548, 3.10043, 6.14097, 12.2232, 24.3877");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253574, 0.486867, 0.953207, 1.88581, 3.751, 7.48221", \
                        "0.257369, 0.486746, 0.953242, 1.88585, 3.75118, 7.48128", \
                        "0.292373, 0.49564, 0.953121, 1.88584, 3.75113, 7.48174", \
                        "0.407539, 0.568627, 0.97245, 1.88589, 3.75115, 7.4819", \
                        "0.642871, 0.801498, 1.12107, 1.9259, 3.75141, 7.48143", \
                        "1.05341, 1.26648, 1.58911, 2.2264, 3.83227, 7.48263");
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
                        "1.18996, 2.22709, 4.29995, 8.44512, 16.7347, 33.3153", \
                        "1.22042, 2.25732, 4.33045, 8.47564, 16.7657, 33.346", \
                        "1.28637, 2.32049, 4.39241, 8.53731, 16.827, 33.4052", \
                        "1.42943, 2.45544, 4.5211, 8.66285, 16.9512, 33.529", \
                        "1.71731, 2.74455, 4.79405, 8.92256, 17.2038, 33.7793", \
                        "2.23537, 3.31925, 5.37512, 9.47151, 17.7256, 34.2858");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203312, 0.352692, 0.651893, 1.25048, 2.44833, 4.84757", \
                        "0.244335, 0.392356, 0.690972, 1.28932, 2.48653, 4.88375", \
                        "0.331386, 0.474642, 0.770392, 1.36753, 2.56425, 4.96078", \
                        "0.483785, 0.649107, 0.935303, 1.52643, 2.72094, 5.11632", \
                        "0.721582, 0.949428, 1.28438, 1.85652, 3.03854, 5.42753", \
                        "1.11388, 1.41887, 1.8804, 2.5548, 3.69902, 6.0626");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.818681, 1.57888, 3.0994, 6.14053, 12.223, 24.3877", \
                        "0.818778, 1.57895, 3.09943, 6.14059, 12.223, 24.3878", \
                        "0.818879, 1.57902, 3.09953, 6.14062, 12.223, 24.3876", \
                        "0.819074, 1.57915, 3.09963, 6.14074, 12.2231, 24.3876", \
                        "0.821627, 1.57952, 3.09972, 6.1408, 12.2232, 24.3878", \
                        "0.838621, 1.58548, 3.10043, 6.14097, 12.2232, 24.3877");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253574, 0.486867, 0.953207, 1.88581, 3.751, 7.48221", \
                        "0.257369, 0.486746, 0.953242, 1.88585, 3.75118, 7.48128", \
                        "0.292373, 0.49564, 0.953121, 1.88584, 3.75113, 7.48174", \
                        "0.407539, 0.568627, 0.97245, 1.88589, 3.75115, 7.4819", \
                        "0.642871, 0.801498, 1.12107, 1.9259, 3.75141, 7.48143", \
                        "1.05341, 1.26648, 1.58911, 2.2264, 3.83227, 7.48263");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06894238, 0.1223779, 0.2291297, 0.4425303, 0.8693288, 1.722692", \
                        "0.0691585, 0.122408, 0.2290929, 0.4424841, 0.8691847, 1.722665", \
                        "0.07097396, 0.1232432, 0.2294127, 0.442557, 0.8691836, 1.722681", \
                        "0.07814154, 0.1274355, 0.2314899, 0.4434662, 0.8695264, 1.722736", \
                        "0.09672299, 0.1424286, 0.2404351, 0.4480203, 0.8715877, 1.723438", \
                        "0.1321407, 0.1797832, 0.271063, 0.4664703, 0.8811097, 1.727831");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05299164, 0.09239649, 0.1711857, 0.3287804, 0.6438428, 1.273917", \
                        "0.05354367, 0.0926441, 0.1712777, 0.3287417, 0.6438069, 1.273862", \
                        "0.05628258, 0.0941374, 0.1720001, 0.3290491, 0.64387, 1.273998", \
                        "0.06452923, 0.1001935, 0.1753932, 0.3307413, 0.6446258, 1.274114", \
                        "0.08088858, 0.1171218, 0.1880859, 0.3379415, 0.6482349, 1.275743", \
                        "0.1098083, 0.1498214, 0.2223426, 0.3639065, 0.6630489, 1.28324");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06883495, 0.1222898, 0.2290508, 0.4424604, 0.8692039, 1.722657", \
                        "0.06892642, 0.1222862, 0.2290285, 0.4424492, 0.8692136, 1.722657", \
                        "0.07019314, 0.1228828, 0.2292902, 0.4425588, 0.869266, 1.722721", \
                        "0.07535551, 0.1259869, 0.230899, 0.4433515, 0.8696546, 1.722955", \
                        "0.08887892, 0.1369695, 0.2376769, 0.4469873, 0.8715088, 1.723864", \
                        "0.1157133, 0.1644142, 0.2602949, 0.4611174, 0.8791949, 1.727824");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05538098, 0.09471764, 0.1734707, 0.3309844, 0.6460455, 1.276112", \
                        "0.05615341, 0.09512597, 0.1736804, 0.3311246, 0.6461357, 1.276199", \
                        "0.05920642, 0.09690196, 0.1746299, 0.3316033, 0.6463977, 1.276418", \
                        "0.06783466, 0.1033738, 0.1784151, 0.3336282, 0.6474407, 1.276911", \
                        "0.08470519, 0.1208673, 0.1917226, 0.3414315, 0.6516259, 1.279089", \
                        "0.1144187, 0.154421, 0.2269143, 0.3684134, 0.6674658, 1.287594");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.06747527;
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
                        "0.905524, 1.6845, 3.24151, 6.3551, 12.5827, 25.0402", \
                        "0.944593, 1.72279, 3.2797, 6.39312, 12.6196, 25.075", \
                        "1.02862, 1.80278, 3.35737, 6.47006, 12.6964, 25.1518", \
                        "1.19998, 1.9735, 3.51937, 6.62663, 12.8511, 25.3051", \
                        "1.49753, 2.31647, 3.86347, 6.95259, 13.1651, 25.6129", \
                        "1.98589, 2.90576, 4.54935, 7.64348, 13.819, 26.2421");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.332503, 0.602155, 1.1417, 2.22093, 4.38053, 8.70141", \
                        "0.370827, 0.639112, 1.17812, 2.25708, 4.41523, 8.73382", \
                        "0.453349, 0.716291, 1.25227, 2.3299, 4.48767, 8.79952", \
                        "0.635106, 0.882468, 1.40715, 2.47846, 4.63355, 8.94884", \
                        "0.961576, 1.24634, 1.74071, 2.78887, 4.93088, 9.24109", \
                        "1.52134, 1.89136, 2.46843, 3.45717, 5.55226, 9.8358");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.774796, 1.49425, 2.93322, 5.81125, 11.5674, 23.0797", \
                        "0.774837, 1.49428, 2.93326, 5.81131, 11.5674, 23.0797", \
                        "0.774901, 1.49433, 2.93328, 5.81134, 11.5675, 23.0797", \
                        "0.77526, 1.49443, 2.93337, 5.8114, 11.5674, 23.0798", \
                        "0.779893, 1.49522, 2.93354, 5.81151, 11.5676, 23.0799", \
                        "0.796206, 1.505, 2.93522, 5.81181, 11.5678, 23.0802");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.529669, 1.0057, 1.95716, 3.85995, 7.66536, 15.2759", \
                        "0.528525, 1.00484, 1.95661, 3.85936, 7.66483, 15.2754", \
                        "0.542636, 1.00356, 1.95556, 3.8588, 7.66415, 15.2754", \
                        "0.629346, 1.03641, 1.95401, 3.85749, 7.66315, 15.2743", \
                        "0.880698, 1.21627, 2.02463, 3.8554, 7.6613, 15.2724", \
                        "1.3802, 1.72297, 2.39063, 4.00126, 7.65794, 15.2683");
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
                        "0.905524, 1.6845, 3.24151, 6.3551, 12.5827, 25.0402", \
                        "0.944593, 1.72279, 3.2797, 6.39312, 12.6196, 25.075", \
                        "1.02862, 1.80278, 3.35737, 6.47006, 12.6964, 25.1518", \
                        "1.19998, 1.9735, 3.51937, 6.62663, 12.8511, 25.3051", \
                        "1.49753, 2.31647, 3.86347, 6.95259, 13.1651, 25.6129", \
                        "1.98589, 2.90576, 4.54935, 7.64348, 13.819, 26.2421");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.332503, 0.602155, 1.1417, 2.22093, 4.38053, 8.70141", \
                        "0.370827, 0.639112, 1.17812, 2.25708, 4.41523, 8.73382", \
                        "0.453349, 0.716291, 1.25227, 2.3299, 4.48767, 8.79952", \
                        "0.635106, 0.882468, 1.40715, 2.47846, 4.63355, 8.94884", \
                        "0.961576, 1.24634, 1.74071, 2.78887, 4.93088, 9.24109", \
                        "1.52134, 1.89136, 2.46843, 3.45717, 5.55226, 9.8358");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.774796, 1.49425, 2.93322, 5.81125, 11.5674, 23.0797", \
                        "0.774837, 1.49428, 2.93326, 5.81131, 11.5674, 23.0797", \
                        "0.774901, 1.49433, 2.93328, 5.81134, 11.5675, 23.0797", \
                        "0.77526, 1.49443, 2.93337, 5.8114, 11.5674, 23.0798", \
                        "0.779893, 1.49522, 2.93354, 5.81151, 11.5676, 23.0799", \
                        "0.796206, 1.505, 2.93522, 5.81181, 11.5678, 23.0802");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.529669, 1.0057, 1.95716, 3.85995, 7.66536, 15.2759", \
                        "0.528525, 1.00484, 1.95661, 3.85936, 7.66483, 15.2754", \
                        "0.542636, 1.00356, 1.95556, 3.8588, 7.66415, 15.2754", \
                        "0.629346, 1.03641, 1.95401, 3.85749, 7.66315, 15.2743", \
                        "0.880698, 1.21627, 2.02463, 3.8554, 7.6613, 15.2724", \
                        "1.3802, 1.72297, 2.39063, 4.00126, 7.65794, 15.2683");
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
                        "0.922652, 1.70125, 3.25808, 6.3713, 12.5984, 25.0561", \
                        "0.962897, 1.74041, 3.29687, 6.41018, 12.6365, 25.0921", \
                        "1.04862, 1.82193, 3.37578, 6.48805, 12.7144, 25.1695", \
                        "1.22196, 1.9949, 3.53992, 6.64651, 12.8707, 25.325", \
                        "1.52219, 2.34084, 3.88736, 6.97579, 13.1879, 25.6358", \
                        "2.01596, 2.93481, 4.5782, 7.67218, 13.8474, 26.2704");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334542, 0.604479, 1.14433, 2.22446, 4.3841, 8.70548", \
                        "0.366747, 0.63593, 1.17558, 2.25531, 4.41538, 8.73632", \
                        "0.434677, 0.700848, 1.23876, 2.31771, 4.47708, 8.79581", \
                        "0.577596, 0.837782, 1.36915, 2.44448, 4.60198, 8.92012", \
                        "0.83436, 1.12354, 1.64419, 2.70589, 4.85595, 9.17103", \
                        "1.28185, 1.63306, 2.21541, 3.25709, 5.37947, 9.67887");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.791435, 1.51118, 2.95048, 5.82891, 11.5853, 23.0981", \
                        "0.791461, 1.51118, 2.95051, 5.82887, 11.5854, 23.0982", \
                        "0.791499, 1.5112, 2.95049, 5.82886, 11.5855, 23.0982", \
                        "0.791772, 1.51125, 2.95054, 5.8289, 11.5853, 23.098", \
                        "0.795799, 1.51193, 2.95063, 5.82889, 11.5854, 23.0982", \
                        "0.810781, 1.52087, 2.9521, 5.82907, 11.5854, 23.0982");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.529399, 1.00537, 1.95687, 3.85962, 7.66494, 15.2757", \
                        "0.528543, 1.00472, 1.95649, 3.85925, 7.66486, 15.2753", \
                        "0.53816, 1.00413, 1.95588, 3.85894, 7.66455, 15.2755", \
                        "0.595769, 1.0267, 1.95579, 3.85834, 7.66433, 15.2752", \
                        "0.776715, 1.14762, 2.00432, 3.85934, 7.66344, 15.2743", \
                        "1.14058, 1.51259, 2.25169, 3.95988, 7.66651, 15.2739");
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
                        "0.922652, 1.70125, 3.25808, 6.3713, 12.5984, 25.0561", \
                        "0.962897, 1.74041, 3.29687, 6.41018, 12.6365, 25.0921", \
                        "1.04862, 1.82193, 3.37578, 6.48805, 12.7144, 25.1695", \
                        "1.22196, 1.9949, 3.53992, 6.64651, 12.8707, 25.325", \
                        "1.52219, 2.34084, 3.88736, 6.97579, 13.1879, 25.6358", \
                        "2.01596, 2.93481, 4.5782, 7.67218, 13.8474, 26.2704");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334542, 0.604479, 1.14433, 2.22446, 4.3841, 8.70548", \
                        "0.366747, 0.63593, 1.17558, 2.25531, 4.41538, 8.73632", \
                        "0.434677, 0.700848, 1.23876, 2.31771, 4.47708, 8.79581", \
                        "0.577596, 0.837782, 1.36915, 2.44448, 4.60198, 8.92012", \
                        "0.83436, 1.12354, 1.64419, 2.70589, 4.85595, 9.17103", \
                        "1.28185, 1.63306, 2.21541, 3.25709, 5.37947, 9.67887");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.791435, 1.51118, 2.95048, 5.82891, 11.5853, 23.0981", \
                        "0.791461, 1.51118, 2.95051, 5.82887, 11.5854, 23.0982", \
                        "0.791499, 1.5112, 2.95049, 5.82886, 11.5855, 23.0982", \
                        "0.791772, 1.51125, 2.95054, 5.8289, 11.5853, 23.098", \
                        "0.795799, 1.51193, 2.95063, 5.82889, 11.5854, 23.0982", \
                        "0.810781, 1.52087, 2.9521, 5.82907, 11.5854, 23.0982");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.529399, 1.00537, 1.95687, 3.85962, 7.66494, 15.2757", \
                        "0.528543, 1.00472, 1.95649, 3.85925, 7.66486, 15.2753", \
                        "0.53816, 1.00413, 1.95588, 3.85894, 7.66455, 15.2755", \
                        "0.595769, 1.0267, 1.95579, 3.85834, 7.66433, 15.2752", \
                        "0.776715, 1.14762, 2.00432, 3.85934, 7.66344, 15.2743", \
                        "1.14058, 1.51259, 2.25169, 3.95988, 7.66651, 15.2739");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05299164, 0.09239649, 0.1711857, 0.3287804, 0.6438428, 1.273917", \
                        "0.05354367, 0.0926441, 0.1712777, 0.3287417, 0.6438069, 1.273862", \
                        "0.05628258, 0.0941374, 0.1720001, 0.3290491, 0.64387, 1.273998", \
                        "0.06452923, 0.1001935, 0.1753932, 0.3307413, 0.6446258, 1.274114", \
                        "0.08088858, 0.1171218, 0.1880859, 0.3379415, 0.6482349, 1.275743", \
                        "0.1098083, 0.1498214, 0.2223426, 0.3639065, 0.6630489, 1.28324");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06894238, 0.1223779, 0.2291297, 0.4425303, 0.8693288, 1.722692", \
                        "0.0691585, 0.122408, 0.2290929, 0.4424841, 0.8691847, 1.722665", \
                        "0.07097396, 0.1232432, 0.2294127, 0.442557, 0.8691836, 1.722681", \
                        "0.07814154, 0.1274355, 0.2314899, 0.4434662, 0.8695264, 1.722736", \
                        "0.09672299, 0.1424286, 0.2404351, 0.4480203, 0.8715877, 1.723438", \
                        "0.1321407, 0.1797832, 0.271063, 0.4664703, 0.8811097, 1.727831");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05538098, 0.09471764, 0.1734707, 0.3309844, 0.6460455, 1.276112", \
                        "0.05615341, 0.09512597, 0.1736804, 0.3311246, 0.6461357, 1.276199", \
                        "0.05920642, 0.09690196, 0.1746299, 0.3316033, 0.6463977, 1.276418", \
                        "0.06783466, 0.1033738, 0.1784151, 0.3336282, 0.6474407, 1.276911", \
                        "0.08470519, 0.1208673, 0.1917226, 0.3414315, 0.6516259, 1.279089", \
                        "0.1144187, 0.154421, 0.2269143, 0.3684134, 0.6674658, 1.287594");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06883495, 0.1222898, 0.2290508, 0.4424604, 0.8692039, 1.722657", \
                        "0.06892642, 0.1222862, 0.2290285, 0.4424492, 0.8692136, 1.722657", \
                        "0.07019314, 0.1228828, 0.2292902, 0.4425588, 0.869266, 1.722721", \
                        "0.07535551, 0.1259869, 0.230899, 0.4433515, 0.8696546, 1.722955", \
                        "0.08887892, 0.1369695, 0.2376769, 0.4469873, 0.8715088, 1.723864", \
                        "0.1157133, 0.1644142, 0.2602949, 0.4611174, 0.8791949, 1.727824");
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
