/* ----------------------------------------------------------------------------
 * case.lib: made-up delay tables for the kit Liberty reader
 * ----------------------------------------------------------------------------
 * The transition index has 3 points and the load index 4, so a reader that
 * swaps them fails on the shape or reads another value. At 0.0531329 ns and
 * 0.002679059 pf the worst arc of each cell is 0.150 ns. */

library ("nokit_case") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("del_4_3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    cell ("case__first") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1500000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1200000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1100000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1300000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("case__last") {
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1100000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1300000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
            }
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1500000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1200000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "B";
            }
        }
    }
    cell ("case__load_first") {
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_4_3") {
                    index_1("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    index_2("0.0010000000, 0.0531329000, 0.2000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.1500000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000", \
                        "0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_4_3") {
                    index_1("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    index_2("0.0010000000, 0.0531329000, 0.2000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0400000000, 0.1400000000, 0.0600000000", \
                        "0.0700000000, 0.0800000000, 0.0900000000", \
                        "0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case__no_fall") {
        pin ("X") {
            direction : "output";
            timing () {
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1500000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case__no_timing") {
        pin ("X") {
            direction : "output";
        }
    }
    cell ("case__garbled") {
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.15.000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1200000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
            }
        }
    }
    cell ("case__short_row") {
        pin ("X") {
            direction : "output";
            timing () {
                cell_fall ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1500000000, 0.0700000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0010000000, 0.0531329000, 0.2000000000");
                    index_2("0.0010000000, 0.0026790590, 0.0600000000, 0.1000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000, 0.0400000000", \
                        "0.0500000000, 0.1200000000, 0.0700000000, 0.0800000000", \
                        "0.0900000000, 0.1000000000, 0.1100000000, 0.1200000000");
                }
                related_pin : "A";
            }
        }
    }
}
