/* A made-up two-cell Liberty for hauvra/liberty.py's tests: typed in, no kit's figures. */
library ("nokit_test") {
    time_unit : "1ns";
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("ff_1") {
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.20, 0.60", \
                        "0.40, 1.00");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.10, 0.30", \
                        "0.30, 0.50");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("-5.0, -5.0", \
                        "-5.0, -5.0");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("-5.0, -5.0", \
                        "-5.0, -5.0");
                }
                timing_type : "hold_rising";
            }
        }
    }
    cell ("ff_2") {
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.10, 0.30", \
                        "0.30, 0.50");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.20, 0.60", \
                        "0.40, 1.00");
                }
                timing_type : "setup_rising";
            }
        }
    }
    cell ("ff_garbled") {
        pin ("D") {
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.20, 0.60", \
                        "0.40");
                }
                rise_constraint ("vio_2_2") {
                    index_1("0.0, 1.0");
                    index_2("0.0, 2.0");
                    values("0.10, 0.30", \
                        "0.30, 0.50");
                }
                timing_type : "setup_rising";
            }
        }
    }
}
