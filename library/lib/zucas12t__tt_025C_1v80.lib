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
            capacitance : 0.002717936;
            rise_capacitance : 0.002720878;
            fall_capacitance : 0.002714994;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.002175869;
            rise_capacitance : 0.002173678;
            fall_capacitance : 0.002178061;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.001738169;
            rise_capacitance : 0.001752533;
            fall_capacitance : 0.001723806;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.001909072;
            rise_capacitance : 0.001907533;
            fall_capacitance : 0.001910611;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.09452574;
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
                        "1.18721, 2.22106, 4.28763, 8.41995, 16.6858, 33.2176", \
                        "1.22347, 2.25645, 4.32295, 8.45539, 16.7193, 33.2497", \
                        "1.30339, 2.33122, 4.39519, 8.52684, 16.791, 33.3148", \
                        "1.4818, 2.49422, 4.54703, 8.6728, 16.9347, 33.4622", \
                        "1.84752, 2.85448, 4.87618, 8.97879, 17.2281, 33.7507", \
                        "2.50241, 3.58344, 5.60003, 9.64026, 17.8424, 34.3387");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203446, 0.352579, 0.651243, 1.24863, 2.44545, 4.84031", \
                        "0.244439, 0.392218, 0.690302, 1.28754, 2.4824, 4.87555", \
                        "0.331455, 0.47446, 0.76968, 1.36572, 2.56023, 4.95223", \
                        "0.483684, 0.64886, 0.934536, 1.52458, 2.71684, 5.1077", \
                        "0.720837, 0.948721, 1.28348, 1.85458, 3.03437, 5.41885", \
                        "1.11099, 1.4167, 1.8785, 2.55262, 3.69473, 6.05381");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.816845, 1.57499, 3.09143, 6.12435, 12.1903, 24.3225", \
                        "0.81694, 1.57508, 3.0915, 6.12439, 12.1903, 24.3225", \
                        "0.817083, 1.57521, 3.09159, 6.12453, 12.1906, 24.3224", \
                        "0.81731, 1.57538, 3.09177, 6.12469, 12.1906, 24.3226", \
                        "0.819449, 1.57583, 3.09201, 6.12494, 12.1908, 24.3229", \
                        "0.836263, 1.58059, 3.09281, 6.1253, 12.1912, 24.323");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253904, 0.486626, 0.951774, 1.88203, 3.74195, 7.46364", \
                        "0.25754, 0.486359, 0.951666, 1.88174, 3.74202, 7.46224", \
                        "0.292354, 0.495071, 0.951395, 1.88159, 3.74216, 7.46265", \
                        "0.407338, 0.567878, 0.970506, 1.88146, 3.74173, 7.46295", \
                        "0.64181, 0.800525, 1.11903, 1.92121, 3.74158, 7.46173", \
                        "1.04919, 1.26392, 1.58677, 2.22145, 3.82202, 7.46197");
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
                        "1.18721, 2.22106, 4.28763, 8.41995, 16.6858, 33.2176", \
                        "1.22347, 2.25645, 4.32295, 8.45539, 16.7193, 33.2497", \
                        "1.30339, 2.33122, 4.39519, 8.52684, 16.791, 33.3148", \
                        "1.4818, 2.49422, 4.54703, 8.6728, 16.9347, 33.4622", \
                        "1.84752, 2.85448, 4.87618, 8.97879, 17.2281, 33.7507", \
                        "2.50241, 3.58344, 5.60003, 9.64026, 17.8424, 34.3387");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203446, 0.352579, 0.651243, 1.24863, 2.44545, 4.84031", \
                        "0.244439, 0.392218, 0.690302, 1.28754, 2.4824, 4.87555", \
                        "0.331455, 0.47446, 0.76968, 1.36572, 2.56023, 4.95223", \
                        "0.483684, 0.64886, 0.934536, 1.52458, 2.71684, 5.1077", \
                        "0.720837, 0.948721, 1.28348, 1.85458, 3.03437, 5.41885", \
                        "1.11099, 1.4167, 1.8785, 2.55262, 3.69473, 6.05381");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.816845, 1.57499, 3.09143, 6.12435, 12.1903, 24.3225", \
                        "0.81694, 1.57508, 3.0915, 6.12439, 12.1903, 24.3225", \
                        "0.817083, 1.57521, 3.09159, 6.12453, 12.1906, 24.3224", \
                        "0.81731, 1.57538, 3.09177, 6.12469, 12.1906, 24.3226", \
                        "0.819449, 1.57583, 3.09201, 6.12494, 12.1908, 24.3229", \
                        "0.836263, 1.58059, 3.09281, 6.1253, 12.1912, 24.323");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253904, 0.486626, 0.951774, 1.88203, 3.74195, 7.46364", \
                        "0.25754, 0.486359, 0.951666, 1.88174, 3.74202, 7.46224", \
                        "0.292354, 0.495071, 0.951395, 1.88159, 3.74216, 7.46265", \
                        "0.407338, 0.567878, 0.970506, 1.88146, 3.74173, 7.46295", \
                        "0.64181, 0.800525, 1.11903, 1.92121, 3.74158, 7.46173", \
                        "1.04919, 1.26392, 1.58677, 2.22145, 3.82202, 7.46197");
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
                        "1.18859, 2.22275, 4.28964, 8.42281, 16.6885, 33.2213", \
                        "1.21904, 2.25298, 4.32014, 8.45341, 16.7195, 33.2521", \
                        "1.28498, 2.31616, 4.38213, 8.51511, 16.781, 33.3114", \
                        "1.42805, 2.45113, 4.51087, 8.64071, 16.9052, 33.4352", \
                        "1.71607, 2.74031, 4.78391, 8.90057, 17.158, 33.6858", \
                        "2.23446, 3.31536, 5.36519, 9.44972, 17.6801, 34.1926");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203051, 0.352169, 0.650835, 1.24838, 2.44409, 4.83913", \
                        "0.244082, 0.391839, 0.689928, 1.28721, 2.48229, 4.87527", \
                        "0.331156, 0.474141, 0.769356, 1.36543, 2.56006, 4.9523", \
                        "0.483519, 0.648645, 0.934307, 1.52438, 2.71674, 5.10784", \
                        "0.721291, 0.948861, 1.28345, 1.85454, 3.03442, 5.41915", \
                        "1.11362, 1.41821, 1.87924, 2.55295, 3.69506, 6.05437");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.816835, 1.57498, 3.09143, 6.12436, 12.1903, 24.3225", \
                        "0.816941, 1.57507, 3.09148, 6.12439, 12.1903, 24.3225", \
                        "0.817042, 1.57516, 3.09155, 6.12446, 12.1904, 24.3224", \
                        "0.817225, 1.57528, 3.09161, 6.12453, 12.1904, 24.3225", \
                        "0.819756, 1.57561, 3.09173, 6.12463, 12.1904, 24.3224", \
                        "0.8367, 1.58155, 3.09244, 6.12479, 12.1907, 24.3226");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253152, 0.485848, 0.951043, 1.88133, 3.74147, 7.46366", \
                        "0.256955, 0.4857, 0.951012, 1.88117, 3.74159, 7.4623", \
                        "0.29203, 0.494655, 0.950947, 1.88117, 3.74196, 7.46283", \
                        "0.407353, 0.567795, 0.970369, 1.88134, 3.74177, 7.46345", \
                        "0.6429, 0.800987, 1.11936, 1.92157, 3.74211, 7.46269", \
                        "1.05374, 1.26633, 1.58801, 2.22259, 3.82334, 7.46379");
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
                        "1.18859, 2.22275, 4.28964, 8.42281, 16.6885, 33.2213", \
                        "1.21904, 2.25298, 4.32014, 8.45341, 16.7195, 33.2521", \
                        "1.28498, 2.31616, 4.38213, 8.51511, 16.781, 33.3114", \
                        "1.42805, 2.45113, 4.51087, 8.64071, 16.9052, 33.4352", \
                        "1.71607, 2.74031, 4.78391, 8.90057, 17.158, 33.6858", \
                        "2.23446, 3.31536, 5.36519, 9.44972, 17.6801, 34.1926");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.203051, 0.352169, 0.650835, 1.24838, 2.44409, 4.83913", \
                        "0.244082, 0.391839, 0.689928, 1.28721, 2.48229, 4.87527", \
                        "0.331156, 0.474141, 0.769356, 1.36543, 2.56006, 4.9523", \
                        "0.483519, 0.648645, 0.934307, 1.52438, 2.71674, 5.10784", \
                        "0.721291, 0.948861, 1.28345, 1.85454, 3.03442, 5.41915", \
                        "1.11362, 1.41821, 1.87924, 2.55295, 3.69506, 6.05437");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.816835, 1.57498, 3.09143, 6.12436, 12.1903, 24.3225", \
                        "0.816941, 1.57507, 3.09148, 6.12439, 12.1903, 24.3225", \
                        "0.817042, 1.57516, 3.09155, 6.12446, 12.1904, 24.3224", \
                        "0.817225, 1.57528, 3.09161, 6.12453, 12.1904, 24.3225", \
                        "0.819756, 1.57561, 3.09173, 6.12463, 12.1904, 24.3224", \
                        "0.8367, 1.58155, 3.09244, 6.12479, 12.1907, 24.3226");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.253152, 0.485848, 0.951043, 1.88133, 3.74147, 7.46366", \
                        "0.256955, 0.4857, 0.951012, 1.88117, 3.74159, 7.4623", \
                        "0.29203, 0.494655, 0.950947, 1.88117, 3.74196, 7.46283", \
                        "0.407353, 0.567795, 0.970369, 1.88134, 3.74177, 7.46345", \
                        "0.6429, 0.800987, 1.11936, 1.92157, 3.74211, 7.46269", \
                        "1.05374, 1.26633, 1.58801, 2.22259, 3.82334, 7.46379");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06855032, 0.121921, 0.2285531, 0.4417242, 0.8680452, 1.72048", \
                        "0.0687727, 0.1219556, 0.228519, 0.441669, 0.8679106, 1.720452", \
                        "0.07059165, 0.1227953, 0.2288423, 0.4417509, 0.8679112, 1.720462", \
                        "0.07775215, 0.126984, 0.2309197, 0.4426601, 0.8682433, 1.720525", \
                        "0.09634531, 0.14196, 0.2398477, 0.4472052, 0.8703046, 1.721219", \
                        "0.1317792, 0.1793326, 0.270437, 0.4656103, 0.8798087, 1.725602");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05352266, 0.09284442, 0.1714726, 0.3287405, 0.6431125, 1.27188", \
                        "0.05407618, 0.0930938, 0.1715645, 0.3287019, 0.6431821, 1.271899", \
                        "0.05681919, 0.09458733, 0.1722843, 0.3290069, 0.6431666, 1.271978", \
                        "0.06507703, 0.100654, 0.1756836, 0.3307014, 0.6439289, 1.272093", \
                        "0.08145336, 0.1175992, 0.1883931, 0.33791, 0.6475368, 1.273731", \
                        "0.1103921, 0.1503233, 0.2226816, 0.3639116, 0.662379, 1.281238");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06890548, 0.1223037, 0.2289486, 0.4421233, 0.8684077, 1.720925", \
                        "0.06899428, 0.1222974, 0.2289244, 0.4421121, 0.8684174, 1.720925", \
                        "0.07025466, 0.1228895, 0.2291835, 0.4422216, 0.8684609, 1.72098", \
                        "0.07540715, 0.1259836, 0.2307841, 0.4430143, 0.8688494, 1.721214", \
                        "0.08892426, 0.136951, 0.2375459, 0.4466322, 0.8706946, 1.722132", \
                        "0.1157587, 0.1643893, 0.2601368, 0.4607353, 0.8783537, 1.726074");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05560298, 0.09486126, 0.1734527, 0.3306376, 0.6450415, 1.273794", \
                        "0.05637086, 0.09526604, 0.1736594, 0.3307777, 0.6451319, 1.273881", \
                        "0.05942029, 0.09703754, 0.1746061, 0.3312564, 0.6453937, 1.2741", \
                        "0.06805122, 0.1035112, 0.1783913, 0.3332814, 0.6464368, 1.274593", \
                        "0.08492986, 0.1210154, 0.1917096, 0.3410936, 0.6506221, 1.276771", \
                        "0.1146523, 0.1545845, 0.2269266, 0.3681025, 0.6664889, 1.285294");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.06797447;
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
                        "0.907316, 1.68704, 3.24557, 6.36212, 12.596, 25.0655", \
                        "0.946376, 1.72533, 3.28373, 6.40012, 12.6328, 25.1002", \
                        "1.03042, 1.80532, 3.36139, 6.47705, 12.7093, 25.1765", \
                        "1.20181, 1.97607, 3.52341, 6.63364, 12.864, 25.3299", \
                        "1.49942, 2.31911, 3.86759, 6.95965, 13.1781, 25.6377", \
                        "1.98793, 2.90846, 4.55358, 7.65069, 13.8321, 26.2669");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.332853, 0.601781, 1.13988, 2.21619, 4.37013, 8.67955", \
                        "0.371172, 0.63874, 1.17631, 2.2524, 4.40478, 8.71194", \
                        "0.453672, 0.715913, 1.25046, 2.32525, 4.47726, 8.77754", \
                        "0.635326, 0.882047, 1.40533, 2.47379, 4.62314, 8.92698", \
                        "0.961268, 1.24567, 1.73879, 2.78416, 4.92053, 9.2192", \
                        "1.51989, 1.88949, 2.46597, 3.4523, 5.54178, 9.81405");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.776542, 1.49704, 2.93812, 5.82031, 11.5847, 23.1137", \
                        "0.776582, 1.49706, 2.93811, 5.82034, 11.5847, 23.1138", \
                        "0.776637, 1.49712, 2.93819, 5.82036, 11.5849, 23.1139", \
                        "0.777017, 1.49722, 2.93824, 5.82044, 11.5848, 23.1138", \
                        "0.781592, 1.49803, 2.93838, 5.82054, 11.585, 23.114", \
                        "0.797806, 1.50767, 2.9401, 5.82081, 11.5852, 23.1141");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.524861, 0.995898, 1.9376, 3.82058, 7.58665, 15.1183", \
                        "0.523735, 0.995092, 1.93701, 3.8201, 7.58608, 15.1182", \
                        "0.537965, 0.993872, 1.93607, 3.81957, 7.58558, 15.1181", \
                        "0.624849, 1.02695, 1.93459, 3.81826, 7.58443, 15.1168", \
                        "0.87735, 1.2072, 2.00544, 3.81618, 7.58267, 15.1148", \
                        "1.37864, 1.71623, 2.37242, 3.96281, 7.57951, 15.1111");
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
                        "0.907316, 1.68704, 3.24557, 6.36212, 12.596, 25.0655", \
                        "0.946376, 1.72533, 3.28373, 6.40012, 12.6328, 25.1002", \
                        "1.03042, 1.80532, 3.36139, 6.47705, 12.7093, 25.1765", \
                        "1.20181, 1.97607, 3.52341, 6.63364, 12.864, 25.3299", \
                        "1.49942, 2.31911, 3.86759, 6.95965, 13.1781, 25.6377", \
                        "1.98793, 2.90846, 4.55358, 7.65069, 13.8321, 26.2669");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.332853, 0.601781, 1.13988, 2.21619, 4.37013, 8.67955", \
                        "0.371172, 0.63874, 1.17631, 2.2524, 4.40478, 8.71194", \
                        "0.453672, 0.715913, 1.25046, 2.32525, 4.47726, 8.77754", \
                        "0.635326, 0.882047, 1.40533, 2.47379, 4.62314, 8.92698", \
                        "0.961268, 1.24567, 1.73879, 2.78416, 4.92053, 9.2192", \
                        "1.51989, 1.88949, 2.46597, 3.4523, 5.54178, 9.81405");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.776542, 1.49704, 2.93812, 5.82031, 11.5847, 23.1137", \
                        "0.776582, 1.49706, 2.93811, 5.82034, 11.5847, 23.1138", \
                        "0.776637, 1.49712, 2.93819, 5.82036, 11.5849, 23.1139", \
                        "0.777017, 1.49722, 2.93824, 5.82044, 11.5848, 23.1138", \
                        "0.781592, 1.49803, 2.93838, 5.82054, 11.585, 23.114", \
                        "0.797806, 1.50767, 2.9401, 5.82081, 11.5852, 23.1141");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.524861, 0.995898, 1.9376, 3.82058, 7.58665, 15.1183", \
                        "0.523735, 0.995092, 1.93701, 3.8201, 7.58608, 15.1182", \
                        "0.537965, 0.993872, 1.93607, 3.81957, 7.58558, 15.1181", \
                        "0.624849, 1.02695, 1.93459, 3.81826, 7.58443, 15.1168", \
                        "0.87735, 1.2072, 2.00544, 3.81618, 7.58267, 15.1148", \
                        "1.37864, 1.71623, 2.37242, 3.96281, 7.57951, 15.1111");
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
                        "0.924904, 1.70426, 3.26258, 6.37879, 12.6118, 25.0814", \
                        "0.965122, 1.7434, 3.30137, 6.41765, 12.6499, 25.1174", \
                        "1.05082, 1.82491, 3.38028, 6.49552, 12.7278, 25.1948", \
                        "1.22417, 1.99788, 3.54442, 6.65398, 12.8841, 25.3503", \
                        "1.52444, 2.34386, 3.8919, 6.9833, 13.2013, 25.661", \
                        "2.01828, 2.93788, 4.58284, 7.67984, 13.861, 26.2958");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334267, 0.603495, 1.14191, 2.21912, 4.37311, 8.68299", \
                        "0.366465, 0.634953, 1.17318, 2.25005, 4.40434, 8.71383", \
                        "0.43439, 0.699886, 1.2364, 2.3125, 4.46612, 8.77331", \
                        "0.577252, 0.836852, 1.36684, 2.43934, 4.59111, 8.89776", \
                        "0.833781, 1.12253, 1.64197, 2.7009, 4.84524, 9.14899", \
                        "1.28068, 1.63158, 2.21305, 3.25227, 5.36911, 9.65702");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.793221, 1.51395, 2.95536, 5.83796, 11.6027, 23.1322", \
                        "0.793238, 1.51399, 2.95538, 5.8379, 11.6027, 23.1322", \
                        "0.793255, 1.51401, 2.95538, 5.83789, 11.6027, 23.1323", \
                        "0.793548, 1.51407, 2.95539, 5.8379, 11.6028, 23.1323", \
                        "0.797541, 1.51472, 2.95546, 5.83797, 11.6029, 23.1322", \
                        "0.812496, 1.52359, 2.95699, 5.83816, 11.6027, 23.132");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.524847, 0.995871, 1.93758, 3.82053, 7.58654, 15.1184", \
                        "0.524039, 0.99526, 1.93719, 3.82028, 7.58639, 15.1185", \
                        "0.533703, 0.994689, 1.93655, 3.82004, 7.58608, 15.1185", \
                        "0.591474, 1.01742, 1.93646, 3.81926, 7.58585, 15.1178", \
                        "0.772972, 1.13862, 1.9853, 3.82046, 7.58499, 15.1172", \
                        "1.13783, 1.50477, 2.23347, 3.92136, 7.58831, 15.1173");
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
                        "0.924904, 1.70426, 3.26258, 6.37879, 12.6118, 25.0814", \
                        "0.965122, 1.7434, 3.30137, 6.41765, 12.6499, 25.1174", \
                        "1.05082, 1.82491, 3.38028, 6.49552, 12.7278, 25.1948", \
                        "1.22417, 1.99788, 3.54442, 6.65398, 12.8841, 25.3503", \
                        "1.52444, 2.34386, 3.8919, 6.9833, 13.2013, 25.661", \
                        "2.01828, 2.93788, 4.58284, 7.67984, 13.861, 26.2958");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.334267, 0.603495, 1.14191, 2.21912, 4.37311, 8.68299", \
                        "0.366465, 0.634953, 1.17318, 2.25005, 4.40434, 8.71383", \
                        "0.43439, 0.699886, 1.2364, 2.3125, 4.46612, 8.77331", \
                        "0.577252, 0.836852, 1.36684, 2.43934, 4.59111, 8.89776", \
                        "0.833781, 1.12253, 1.64197, 2.7009, 4.84524, 9.14899", \
                        "1.28068, 1.63158, 2.21305, 3.25227, 5.36911, 9.65702");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.793221, 1.51395, 2.95536, 5.83796, 11.6027, 23.1322", \
                        "0.793238, 1.51399, 2.95538, 5.8379, 11.6027, 23.1322", \
                        "0.793255, 1.51401, 2.95538, 5.83789, 11.6027, 23.1323", \
                        "0.793548, 1.51407, 2.95539, 5.8379, 11.6028, 23.1323", \
                        "0.797541, 1.51472, 2.95546, 5.83797, 11.6029, 23.1322", \
                        "0.812496, 1.52359, 2.95699, 5.83816, 11.6027, 23.132");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.524847, 0.995871, 1.93758, 3.82053, 7.58654, 15.1184", \
                        "0.524039, 0.99526, 1.93719, 3.82028, 7.58639, 15.1185", \
                        "0.533703, 0.994689, 1.93655, 3.82004, 7.58608, 15.1185", \
                        "0.591474, 1.01742, 1.93646, 3.81926, 7.58585, 15.1178", \
                        "0.772972, 1.13862, 1.9853, 3.82046, 7.58499, 15.1172", \
                        "1.13783, 1.50477, 2.23347, 3.92136, 7.58831, 15.1173");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05352266, 0.09284442, 0.1714726, 0.3287405, 0.6431125, 1.27188", \
                        "0.05407618, 0.0930938, 0.1715645, 0.3287019, 0.6431821, 1.271899", \
                        "0.05681919, 0.09458733, 0.1722843, 0.3290069, 0.6431666, 1.271978", \
                        "0.06507703, 0.100654, 0.1756836, 0.3307014, 0.6439289, 1.272093", \
                        "0.08145336, 0.1175992, 0.1883931, 0.33791, 0.6475368, 1.273731", \
                        "0.1103921, 0.1503233, 0.2226816, 0.3639116, 0.662379, 1.281238");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06855032, 0.121921, 0.2285531, 0.4417242, 0.8680452, 1.72048", \
                        "0.0687727, 0.1219556, 0.228519, 0.441669, 0.8679106, 1.720452", \
                        "0.07059165, 0.1227953, 0.2288423, 0.4417509, 0.8679112, 1.720462", \
                        "0.07775215, 0.126984, 0.2309197, 0.4426601, 0.8682433, 1.720525", \
                        "0.09634531, 0.14196, 0.2398477, 0.4472052, 0.8703046, 1.721219", \
                        "0.1317792, 0.1793326, 0.270437, 0.4656103, 0.8798087, 1.725602");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.05560298, 0.09486126, 0.1734527, 0.3306376, 0.6450415, 1.273794", \
                        "0.05637086, 0.09526604, 0.1736594, 0.3307777, 0.6451319, 1.273881", \
                        "0.05942029, 0.09703754, 0.1746061, 0.3312564, 0.6453937, 1.2741", \
                        "0.06805122, 0.1035112, 0.1783913, 0.3332814, 0.6464368, 1.274593", \
                        "0.08492986, 0.1210154, 0.1917096, 0.3410936, 0.6506221, 1.276771", \
                        "0.1146523, 0.1545845, 0.2269266, 0.3681025, 0.6664889, 1.285294");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.06890548, 0.1223037, 0.2289486, 0.4421233, 0.8684077, 1.720925", \
                        "0.06899428, 0.1222974, 0.2289244, 0.4421121, 0.8684174, 1.720925", \
                        "0.07025466, 0.1228895, 0.2291835, 0.4422216, 0.8684609, 1.72098", \
                        "0.07540715, 0.1259836, 0.2307841, 0.4430143, 0.8688494, 1.721214", \
                        "0.08892426, 0.136951, 0.2375459, 0.4466322, 0.8706946, 1.722132", \
                        "0.1157587, 0.1643893, 0.2601368, 0.4607353, 0.8783537, 1.726074");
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
