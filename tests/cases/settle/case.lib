/* ----------------------------------------------------------------------------
 * case.lib: made-up delay tables of boxa_case_3 for the settle bench tests
 * ----------------------------------------------------------------------------
 * A to CO rises slower than it falls and B to CO falls slower than it rises.
 * S has two timing groups for each input: from A the second is the slower,
 * from B the first. The cell_rise of B to S when A grows with the load, so
 * it is the slower edge only at a large load. */

library ("nokit_settle") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    nom_voltage : 1.80;
    nom_temperature : 25.0;
    lu_table_template ("case_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("boxa_case_3") {
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.4000000000, 0.4000000000", \
                        "0.4000000000, 0.4000000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.3000000000, 0.3000000000", \
                        "0.3000000000, 0.3000000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.2000000000, 0.2000000000", \
                        "0.2000000000, 0.2000000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.5000000000, 0.5000000000", \
                        "0.5000000000, 0.5000000000");
                }
            }
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.2500000000, 0.2500000000", \
                        "0.2500000000, 0.2500000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.2500000000, 0.2500000000", \
                        "0.2500000000, 0.2500000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.3500000000, 0.3500000000", \
                        "0.3500000000, 0.3500000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.3500000000, 0.3500000000", \
                        "0.3500000000, 0.3500000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.4000000000, 0.6000000000", \
                        "0.4000000000, 0.6000000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.4500000000, 0.4500000000", \
                        "0.4500000000, 0.4500000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                cell_rise ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1500000000, 0.1500000000", \
                        "0.1500000000, 0.1500000000");
                }
                cell_fall ("case_2x2") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.1500000000, 0.1500000000", \
                        "0.1500000000, 0.1500000000");
                }
            }
        }
    }
}
