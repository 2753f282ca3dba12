/* Written for tests/test_liberty.py: a library whose delays are below 50 ps, where the */
/* Liberty gate's 0.5 ps floor (not its 1 %) sets the limit. Not a characterised cell. */
library ("zucas12t__case_small_times") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("zucas_delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02");
        index_2 ("0.001, 0.002");
    }
    cell ("zucas12t__case_buf") {
        area : 2.208;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("zucas_delay_2x2") {
                    index_1 ("0.01, 0.02");
                    index_2 ("0.001, 0.002");
                    values ( \
                        "0.02, 0.025", \
                        "0.03, 0.035");
                }
            }
        }
    }
}
