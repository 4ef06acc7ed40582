library ("hewfet__tt_025C_1v80") {
    cell ("hewfet_mux2i_1") {
        pin ("Y") {
            timing () {
                related_pin : "S";
                when : "!A0&A1";
                when : "A0&!A1";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0651, 0.1318", \
                            "0.1035, 0.1702");
                }
            }
        }
    }
}
