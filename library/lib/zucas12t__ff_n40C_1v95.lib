/* zucas12t__ff_n40C_1v95: written by zucas.char.liberty from ngspice runs (ff models, -40 C, 1.95 V). */
/* Grid: input slew (20-80 %) 0.1, 0.2, 0.4, 0.8, 1.6, 3.2 ns; load 0.05, 0.1, 0.2, 0.4, 0.8, 1.6 pF. */
/* Every output of a cell carries the grid load during each arc; a DCVS pair switches complementarily on one ramp; delays from each pin's own 50 % crossing. */
/* A DCVS cell's tables assume the same load on X and X_N: with a lighter load on the other output a rising output is faster than its table (README, Liberty). */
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
        cell_leakage_power : 0.1695514;
        leakage_power () {
            when : "!A&A_N&!B&B_N";
            value : 0.1577545;
        }
        leakage_power () {
            when : "!A&A_N&B&!B_N";
            value : 0.1577609;
        }
        leakage_power () {
            when : "A&!A_N&!B&B_N";
            value : 0.1695514;
        }
        leakage_power () {
            when : "A&!A_N&B&!B_N";
            value : 0.165379;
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
            capacitance : 0.004102646;
            rise_capacitance : 0.004104923;
            fall_capacitance : 0.004100369;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A_N") {
            direction : input;
            capacitance : 0.003310687;
            rise_capacitance : 0.003308544;
            fall_capacitance : 0.003312831;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.004211046;
            rise_capacitance : 0.004231636;
            fall_capacitance : 0.004190456;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B_N") {
            direction : input;
            capacitance : 0.003506438;
            rise_capacitance : 0.003503451;
            fall_capacitance : 0.003509426;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A & B";
            max_capacitance : 0.2220821;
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
                        "0.480747, 0.859512, 1.61717, 3.13249, 6.16328, 12.225", \
                        "0.518007, 0.894191, 1.65029, 3.16474, 6.19393, 12.2538", \
                        "0.593502, 0.970442, 1.72116, 3.23195, 6.25979, 12.3135", \
                        "0.720433, 1.12107, 1.87538, 3.37506, 6.39502, 12.4488", \
                        "0.922979, 1.37121, 2.17601, 3.68526, 6.68315, 12.7219", \
                        "1.25481, 1.77064, 2.67237, 4.28573, 7.30508, 13.299");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.107349, 0.167392, 0.288638, 0.532555, 1.02111, 1.99898", \
                        "0.145584, 0.204765, 0.324374, 0.566931, 1.05395, 2.03003", \
                        "0.203228, 0.280069, 0.399308, 0.638122, 1.1232, 2.09923", \
                        "0.286578, 0.391464, 0.548416, 0.788233, 1.26585, 2.23726", \
                        "0.413743, 0.553263, 0.767408, 1.08494, 1.56584, 2.51964", \
                        "0.622574, 0.801649, 1.08595, 1.51895, 2.15778, 3.12034");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.366707, 0.691728, 1.34199, 2.64255, 5.2438, 10.446", \
                        "0.366808, 0.691807, 1.34199, 2.64246, 5.24388, 10.4459", \
                        "0.367157, 0.691919, 1.34211, 2.64266, 5.24386, 10.4458", \
                        "0.370651, 0.692816, 1.34229, 2.6427, 5.24378, 10.4458", \
                        "0.379608, 0.699701, 1.34402, 2.64294, 5.24374, 10.4458", \
                        "0.397438, 0.717196, 1.35768, 2.64669, 5.24414, 10.4467");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.115063, 0.205974, 0.3962, 0.775827, 1.53579, 3.05673", \
                        "0.138237, 0.216451, 0.396208, 0.776411, 1.53572, 3.05533", \
                        "0.201, 0.265118, 0.419041, 0.776666, 1.53668, 3.05523", \
                        "0.313906, 0.389686, 0.518141, 0.824003, 1.53804, 3.05699", \
                        "0.507955, 0.611368, 0.76674, 1.02525, 1.63329, 3.06073", \
                        "0.837849, 0.992813, 1.2058, 1.52087, 2.03887, 3.2517");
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
                        "0.480747, 0.859512, 1.61717, 3.13249, 6.16328, 12.225", \
                        "0.518007, 0.894191, 1.65029, 3.16474, 6.19393, 12.2538", \
                        "0.593502, 0.970442, 1.72116, 3.23195, 6.25979, 12.3135", \
                        "0.720433, 1.12107, 1.87538, 3.37506, 6.39502, 12.4488", \
                        "0.922979, 1.37121, 2.17601, 3.68526, 6.68315, 12.7219", \
                        "1.25481, 1.77064, 2.67237, 4.28573, 7.30508, 13.299");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.107349, 0.167392, 0.288638, 0.532555, 1.02111, 1.99898", \
                        "0.145584, 0.204765, 0.324374, 0.566931, 1.05395, 2.03003", \
                        "0.203228, 0.280069, 0.399308, 0.638122, 1.1232, 2.09923", \
                        "0.286578, 0.391464, 0.548416, 0.788233, 1.26585, 2.23726", \
                        "0.413743, 0.553263, 0.767408, 1.08494, 1.56584, 2.51964", \
                        "0.622574, 0.801649, 1.08595, 1.51895, 2.15778, 3.12034");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.366707, 0.691728, 1.34199, 2.64255, 5.2438, 10.446", \
                        "0.366808, 0.691807, 1.34199, 2.64246, 5.24388, 10.4459", \
                        "0.367157, 0.691919, 1.34211, 2.64266, 5.24386, 10.4458", \
                        "0.370651, 0.692816, 1.34229, 2.6427, 5.24378, 10.4458", \
                        "0.379608, 0.699701, 1.34402, 2.64294, 5.24374, 10.4458", \
                        "0.397438, 0.717196, 1.35768, 2.64669, 5.24414, 10.4467");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.115063, 0.205974, 0.3962, 0.775827, 1.53579, 3.05673", \
                        "0.138237, 0.216451, 0.396208, 0.776411, 1.53572, 3.05533", \
                        "0.201, 0.265118, 0.419041, 0.776666, 1.53668, 3.05523", \
                        "0.313906, 0.389686, 0.518141, 0.824003, 1.53804, 3.05699", \
                        "0.507955, 0.611368, 0.76674, 1.02525, 1.63329, 3.06073", \
                        "0.837849, 0.992813, 1.2058, 1.52087, 2.03887, 3.2517");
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
                        "0.480462, 0.860077, 1.61838, 3.13406, 6.16538, 12.2276", \
                        "0.509727, 0.888319, 1.64612, 3.16188, 6.19275, 12.2551", \
                        "0.568621, 0.948526, 1.70418, 3.2184, 6.24877, 12.3102", \
                        "0.670369, 1.0667, 1.82634, 3.33599, 6.36274, 12.4223", \
                        "0.830373, 1.26692, 2.0628, 3.58204, 6.59985, 12.6519", \
                        "1.08769, 1.58167, 2.45982, 4.05492, 7.09354, 13.1272");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.105802, 0.164517, 0.283255, 0.522001, 0.999721, 1.95774", \
                        "0.143878, 0.20202, 0.319015, 0.556562, 1.03308, 1.98974", \
                        "0.200734, 0.276919, 0.394248, 0.627843, 1.10297, 2.05834", \
                        "0.282725, 0.386917, 0.542516, 0.778515, 1.24577, 2.19731", \
                        "0.407257, 0.545972, 0.758699, 1.0734, 1.54682, 2.48046", \
                        "0.611247, 0.789239, 1.07191, 1.50198, 2.13504, 3.08292");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.366714, 0.691746, 1.34198, 2.64251, 5.2438, 10.4461", \
                        "0.366835, 0.691867, 1.34205, 2.6425, 5.24386, 10.4459", \
                        "0.367155, 0.691994, 1.34215, 2.64259, 5.24398, 10.4458", \
                        "0.370714, 0.692747, 1.34238, 2.64285, 5.24384, 10.4459", \
                        "0.37812, 0.699588, 1.34402, 2.64318, 5.24398, 10.4468", \
                        "0.391836, 0.713511, 1.35709, 2.64659, 5.24484, 10.4471");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.108923, 0.194291, 0.373871, 0.732582, 1.45111, 2.88651", \
                        "0.132584, 0.205159, 0.374043, 0.73337, 1.45045, 2.8872", \
                        "0.196432, 0.254921, 0.397937, 0.734046, 1.45134, 2.88697", \
                        "0.309798, 0.381326, 0.499095, 0.782742, 1.45422, 2.8861", \
                        "0.504305, 0.603825, 0.751267, 0.986996, 1.55221, 2.89379", \
                        "0.835139, 0.98511, 1.19128, 1.49028, 1.96369, 3.08963");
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
                        "0.480462, 0.860077, 1.61838, 3.13406, 6.16538, 12.2276", \
                        "0.509727, 0.888319, 1.64612, 3.16188, 6.19275, 12.2551", \
                        "0.568621, 0.948526, 1.70418, 3.2184, 6.24877, 12.3102", \
                        "0.670369, 1.0667, 1.82634, 3.33599, 6.36274, 12.4223", \
                        "0.830373, 1.26692, 2.0628, 3.58204, 6.59985, 12.6519", \
                        "1.08769, 1.58167, 2.45982, 4.05492, 7.09354, 13.1272");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.105802, 0.164517, 0.283255, 0.522001, 0.999721, 1.95774", \
                        "0.143878, 0.20202, 0.319015, 0.556562, 1.03308, 1.98974", \
                        "0.200734, 0.276919, 0.394248, 0.627843, 1.10297, 2.05834", \
                        "0.282725, 0.386917, 0.542516, 0.778515, 1.24577, 2.19731", \
                        "0.407257, 0.545972, 0.758699, 1.0734, 1.54682, 2.48046", \
                        "0.611247, 0.789239, 1.07191, 1.50198, 2.13504, 3.08292");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.366714, 0.691746, 1.34198, 2.64251, 5.2438, 10.4461", \
                        "0.366835, 0.691867, 1.34205, 2.6425, 5.24386, 10.4459", \
                        "0.367155, 0.691994, 1.34215, 2.64259, 5.24398, 10.4458", \
                        "0.370714, 0.692747, 1.34238, 2.64285, 5.24384, 10.4459", \
                        "0.37812, 0.699588, 1.34402, 2.64318, 5.24398, 10.4468", \
                        "0.391836, 0.713511, 1.35709, 2.64659, 5.24484, 10.4471");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.108923, 0.194291, 0.373871, 0.732582, 1.45111, 2.88651", \
                        "0.132584, 0.205159, 0.374043, 0.73337, 1.45045, 2.8872", \
                        "0.196432, 0.254921, 0.397937, 0.734046, 1.45134, 2.88697", \
                        "0.309798, 0.381326, 0.499095, 0.782742, 1.45422, 2.8861", \
                        "0.504305, 0.603825, 0.751267, 0.986996, 1.55221, 2.89379", \
                        "0.835139, 0.98511, 1.19128, 1.49028, 1.96369, 3.08963");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08017014, 0.1323427, 0.2371945, 0.4470728, 0.8667543, 1.705785", \
                        "0.08419228, 0.1346109, 0.2383227, 0.4476229, 0.8671047, 1.706175", \
                        "0.0955707, 0.1436344, 0.2436566, 0.4503687, 0.868389, 1.706988", \
                        "0.1174507, 0.167019, 0.262687, 0.4618251, 0.8745529, 1.710372", \
                        "0.1563824, 0.2109125, 0.3100031, 0.5008549, 0.898218, 1.722778", \
                        "0.2264889, 0.2886814, 0.3978984, 0.5960152, 0.9772611, 1.770973");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07333205, 0.1203149, 0.2146815, 0.403548, 0.7809543, 1.535689", \
                        "0.0776369, 0.1229612, 0.216074, 0.4041735, 0.7812675, 1.536193", \
                        "0.08858101, 0.1328245, 0.2224049, 0.4075801, 0.7831326, 1.537238", \
                        "0.1086036, 0.1553982, 0.2433548, 0.4213918, 0.7906741, 1.540929", \
                        "0.1440887, 0.195713, 0.2891321, 0.4645438, 0.8193963, 1.557035", \
                        "0.2093504, 0.2668464, 0.3700174, 0.5566331, 0.9069421, 1.615429");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07967983, 0.1321164, 0.2371508, 0.4472172, 0.8667539, 1.705996", \
                        "0.08208901, 0.1333416, 0.2375919, 0.4472265, 0.8670346, 1.705919", \
                        "0.08992782, 0.139281, 0.2409545, 0.4487201, 0.8673528, 1.706259", \
                        "0.1064886, 0.1559724, 0.2539751, 0.4563647, 0.8711396, 1.708334", \
                        "0.1370216, 0.1896473, 0.288273, 0.4834981, 0.8872567, 1.715982", \
                        "0.19336, 0.2509973, 0.3561174, 0.5529861, 0.942637, 1.749005");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07933199, 0.125092, 0.217497, 0.4028141, 0.7729682, 1.51437", \
                        "0.08392799, 0.1279815, 0.2189684, 0.4032971, 0.7735333, 1.514637", \
                        "0.09506719, 0.1380443, 0.2254177, 0.4066858, 0.7749842, 1.515238", \
                        "0.1151207, 0.1606898, 0.2463502, 0.4203312, 0.7821738, 1.518652", \
                        "0.1504616, 0.2007589, 0.2919445, 0.4630251, 0.8101366, 1.533209", \
                        "0.2151334, 0.2712566, 0.3720301, 0.5544221, 0.8963361, 1.58973");
                }
            }
        }
        pin ("X_N") {
            direction : output;
            function : "!(A & B)";
            max_capacitance : 0.2295197;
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
                        "0.426488, 0.75968, 1.42525, 2.75614, 5.41762, 10.7407", \
                        "0.463663, 0.795347, 1.45978, 2.78969, 5.45004, 10.7717", \
                        "0.533267, 0.871505, 1.5329, 2.85958, 5.51847, 10.8401", \
                        "0.6431, 1.00934, 1.68701, 3.00794, 5.65973, 10.9773", \
                        "0.81133, 1.22431, 1.96096, 3.31788, 5.95771, 11.259", \
                        "1.08076, 1.55476, 2.38625, 3.86387, 6.57941, 11.8571");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.130418, 0.21275, 0.378804, 0.711942, 1.37893, 2.71395", \
                        "0.169314, 0.248593, 0.412831, 0.744775, 1.41025, 2.74278", \
                        "0.238092, 0.326831, 0.484805, 0.812847, 1.47638, 2.80323", \
                        "0.342299, 0.461176, 0.641532, 0.957136, 1.61279, 2.93928", \
                        "0.508917, 0.665172, 0.907006, 1.27076, 1.90187, 3.21312", \
                        "0.792263, 0.992858, 1.31044, 1.79834, 2.52923, 3.79168");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.348086, 0.663254, 1.29378, 2.55487, 5.07679, 10.1216", \
                        "0.348155, 0.663311, 1.29383, 2.55487, 5.07699, 10.1209", \
                        "0.348525, 0.663397, 1.29383, 2.55493, 5.07719, 10.1217", \
                        "0.352482, 0.664346, 1.29405, 2.55492, 5.07695, 10.1216", \
                        "0.361208, 0.671799, 1.29598, 2.55529, 5.07712, 10.1209", \
                        "0.379996, 0.68887, 1.31032, 2.55923, 5.07763, 10.1217");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.163653, 0.30198, 0.582506, 1.14352, 2.26509, 4.50881", \
                        "0.181933, 0.306938, 0.58259, 1.1432, 2.26497, 4.50898", \
                        "0.240579, 0.345785, 0.593435, 1.14325, 2.2655, 4.50768", \
                        "0.359902, 0.464394, 0.673688, 1.16697, 2.26484, 4.50945", \
                        "0.567481, 0.700287, 0.912062, 1.32904, 2.31409, 4.50821", \
                        "0.917684, 1.10887, 1.38046, 1.80717, 2.6402, 4.60843");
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
                        "0.426488, 0.75968, 1.42525, 2.75614, 5.41762, 10.7407", \
                        "0.463663, 0.795347, 1.45978, 2.78969, 5.45004, 10.7717", \
                        "0.533267, 0.871505, 1.5329, 2.85958, 5.51847, 10.8401", \
                        "0.6431, 1.00934, 1.68701, 3.00794, 5.65973, 10.9773", \
                        "0.81133, 1.22431, 1.96096, 3.31788, 5.95771, 11.259", \
                        "1.08076, 1.55476, 2.38625, 3.86387, 6.57941, 11.8571");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.130418, 0.21275, 0.378804, 0.711942, 1.37893, 2.71395", \
                        "0.169314, 0.248593, 0.412831, 0.744775, 1.41025, 2.74278", \
                        "0.238092, 0.326831, 0.484805, 0.812847, 1.47638, 2.80323", \
                        "0.342299, 0.461176, 0.641532, 0.957136, 1.61279, 2.93928", \
                        "0.508917, 0.665172, 0.907006, 1.27076, 1.90187, 3.21312", \
                        "0.792263, 0.992858, 1.31044, 1.79834, 2.52923, 3.79168");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.348086, 0.663254, 1.29378, 2.55487, 5.07679, 10.1216", \
                        "0.348155, 0.663311, 1.29383, 2.55487, 5.07699, 10.1209", \
                        "0.348525, 0.663397, 1.29383, 2.55493, 5.07719, 10.1217", \
                        "0.352482, 0.664346, 1.29405, 2.55492, 5.07695, 10.1216", \
                        "0.361208, 0.671799, 1.29598, 2.55529, 5.07712, 10.1209", \
                        "0.379996, 0.68887, 1.31032, 2.55923, 5.07763, 10.1217");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.163653, 0.30198, 0.582506, 1.14352, 2.26509, 4.50881", \
                        "0.181933, 0.306938, 0.58259, 1.1432, 2.26497, 4.50898", \
                        "0.240579, 0.345785, 0.593435, 1.14325, 2.2655, 4.50768", \
                        "0.359902, 0.464394, 0.673688, 1.16697, 2.26484, 4.50945", \
                        "0.567481, 0.700287, 0.912062, 1.32904, 2.31409, 4.50821", \
                        "0.917684, 1.10887, 1.38046, 1.80717, 2.6402, 4.60843");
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
                        "0.438468, 0.765871, 1.42082, 2.7312, 5.35075, 10.594", \
                        "0.476247, 0.802056, 1.45556, 2.76461, 5.38373, 10.6259", \
                        "0.546366, 0.878697, 1.529, 2.83456, 5.45232, 10.6936", \
                        "0.656173, 1.01703, 1.68328, 2.98276, 5.59315, 10.8295", \
                        "0.823645, 1.23134, 1.95768, 3.29221, 5.89002, 11.1091", \
                        "1.09077, 1.55945, 2.38104, 3.83854, 6.5098, 11.7043");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.130357, 0.213473, 0.380049, 0.713176, 1.38096, 2.71628", \
                        "0.161326, 0.243388, 0.409207, 0.74237, 1.40887, 2.74434", \
                        "0.216319, 0.305434, 0.469193, 0.800555, 1.46665, 2.80102", \
                        "0.301962, 0.413859, 0.593515, 0.920987, 1.58302, 2.91513", \
                        "0.433555, 0.581558, 0.808683, 1.16968, 1.82449, 3.14904", \
                        "0.6465, 0.839707, 1.14052, 1.59843, 2.32198, 3.63094");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.361941, 0.675186, 1.30157, 2.55424, 5.05964, 10.07", \
                        "0.361974, 0.675165, 1.30164, 2.55434, 5.05947, 10.0695", \
                        "0.362181, 0.675268, 1.30164, 2.55421, 5.05947, 10.0699", \
                        "0.36555, 0.675917, 1.30177, 2.55439, 5.05966, 10.0701", \
                        "0.373357, 0.682673, 1.30338, 2.55473, 5.05957, 10.0699", \
                        "0.391325, 0.698803, 1.31678, 2.55812, 5.06043, 10.0701");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.16327, 0.302152, 0.582542, 1.14347, 2.26485, 4.50885", \
                        "0.174534, 0.305211, 0.582505, 1.14316, 2.26458, 4.50888", \
                        "0.215648, 0.329883, 0.589413, 1.14276, 2.2649, 4.50736", \
                        "0.305178, 0.414322, 0.641059, 1.15791, 2.26479, 4.50815", \
                        "0.465428, 0.590708, 0.811473, 1.26317, 2.29527, 4.50819", \
                        "0.738192, 0.903865, 1.16095, 1.60532, 2.50747, 4.56901");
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
                        "0.438468, 0.765871, 1.42082, 2.7312, 5.35075, 10.594", \
                        "0.476247, 0.802056, 1.45556, 2.76461, 5.38373, 10.6259", \
                        "0.546366, 0.878697, 1.529, 2.83456, 5.45232, 10.6936", \
                        "0.656173, 1.01703, 1.68328, 2.98276, 5.59315, 10.8295", \
                        "0.823645, 1.23134, 1.95768, 3.29221, 5.89002, 11.1091", \
                        "1.09077, 1.55945, 2.38104, 3.83854, 6.5098, 11.7043");
                }
                cell_fall ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.130357, 0.213473, 0.380049, 0.713176, 1.38096, 2.71628", \
                        "0.161326, 0.243388, 0.409207, 0.74237, 1.40887, 2.74434", \
                        "0.216319, 0.305434, 0.469193, 0.800555, 1.46665, 2.80102", \
                        "0.301962, 0.413859, 0.593515, 0.920987, 1.58302, 2.91513", \
                        "0.433555, 0.581558, 0.808683, 1.16968, 1.82449, 3.14904", \
                        "0.6465, 0.839707, 1.14052, 1.59843, 2.32198, 3.63094");
                }
                rise_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.361941, 0.675186, 1.30157, 2.55424, 5.05964, 10.07", \
                        "0.361974, 0.675165, 1.30164, 2.55434, 5.05947, 10.0695", \
                        "0.362181, 0.675268, 1.30164, 2.55421, 5.05947, 10.0699", \
                        "0.36555, 0.675917, 1.30177, 2.55439, 5.05966, 10.0701", \
                        "0.373357, 0.682673, 1.30338, 2.55473, 5.05957, 10.0699", \
                        "0.391325, 0.698803, 1.31678, 2.55812, 5.06043, 10.0701");
                }
                fall_transition ("zucas_delay_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.16327, 0.302152, 0.582542, 1.14347, 2.26485, 4.50885", \
                        "0.174534, 0.305211, 0.582505, 1.14316, 2.26458, 4.50888", \
                        "0.215648, 0.329883, 0.589413, 1.14276, 2.2649, 4.50736", \
                        "0.305178, 0.414322, 0.641059, 1.15791, 2.26479, 4.50815", \
                        "0.465428, 0.590708, 0.811473, 1.26317, 2.29527, 4.50819", \
                        "0.738192, 0.903865, 1.16095, 1.60532, 2.50747, 4.56901");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07333205, 0.1203149, 0.2146815, 0.403548, 0.7809543, 1.535689", \
                        "0.0776369, 0.1229612, 0.216074, 0.4041735, 0.7812675, 1.536193", \
                        "0.08858101, 0.1328245, 0.2224049, 0.4075801, 0.7831326, 1.537238", \
                        "0.1086036, 0.1553982, 0.2433548, 0.4213918, 0.7906741, 1.540929", \
                        "0.1440887, 0.195713, 0.2891321, 0.4645438, 0.8193963, 1.557035", \
                        "0.2093504, 0.2668464, 0.3700174, 0.5566331, 0.9069421, 1.615429");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.08017014, 0.1323427, 0.2371945, 0.4470728, 0.8667543, 1.705785", \
                        "0.08419228, 0.1346109, 0.2383227, 0.4476229, 0.8671047, 1.706175", \
                        "0.0955707, 0.1436344, 0.2436566, 0.4503687, 0.868389, 1.706988", \
                        "0.1174507, 0.167019, 0.262687, 0.4618251, 0.8745529, 1.710372", \
                        "0.1563824, 0.2109125, 0.3100031, 0.5008549, 0.898218, 1.722778", \
                        "0.2264889, 0.2886814, 0.3978984, 0.5960152, 0.9772611, 1.770973");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07933199, 0.125092, 0.217497, 0.4028141, 0.7729682, 1.51437", \
                        "0.08392799, 0.1279815, 0.2189684, 0.4032971, 0.7735333, 1.514637", \
                        "0.09506719, 0.1380443, 0.2254177, 0.4066858, 0.7749842, 1.515238", \
                        "0.1151207, 0.1606898, 0.2463502, 0.4203312, 0.7821738, 1.518652", \
                        "0.1504616, 0.2007589, 0.2919445, 0.4630251, 0.8101366, 1.533209", \
                        "0.2151334, 0.2712566, 0.3720301, 0.5544221, 0.8963361, 1.58973");
                }
                fall_power ("zucas_power_6x6") {
                    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
                    index_2 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
                    values ( \
                        "0.07967983, 0.1321164, 0.2371508, 0.4472172, 0.8667539, 1.705996", \
                        "0.08208901, 0.1333416, 0.2375919, 0.4472265, 0.8670346, 1.705919", \
                        "0.08992782, 0.139281, 0.2409545, 0.4487201, 0.8673528, 1.706259", \
                        "0.1064886, 0.1559724, 0.2539751, 0.4563647, 0.8711396, 1.708334", \
                        "0.1370216, 0.1896473, 0.288273, 0.4834981, 0.8872567, 1.715982", \
                        "0.19336, 0.2509973, 0.3561174, 0.5529861, 0.942637, 1.749005");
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
