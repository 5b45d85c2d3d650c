library ("rolv_tt_025C_0v50") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    cell ("INV_1") {
        area : 5.6304;
        cell_leakage_power : 1;
        pin ("Y") {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("1, 2");
                    index_2("1, 2");
                    scale : 2;
                    values("1, 2", \
                           "3, 4");
                }
            }
        }
    }
}
