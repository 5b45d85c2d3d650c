library ("rolv_tt_025C_0v50") {
    cell ("INV_1") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("1, 2");
                    index_2("1, 2");
                    values("1, 2", \
                           "3, four");
                }
            }
        }
    }
}
