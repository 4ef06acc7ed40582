library ("hewfet__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("hewfet_mux2i_1") {
        pin ("Y") {
            direction : "output";
            function : "!((S&A1)|(!S&A0))";
            timing () {
                related_pin : "S";
                when : "!A0&A1";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0651, 0.1318", \
                            "0.1035, 0.1702");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0817, 0.1760", \
                            "0.0868, 0.1794");
                }
            }
            timing () {
                related_pin : "S";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0663, 0.1329", \
                            "0.1047, 0.1715");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0825, 0.1771", \
                            "0.0879, 0.1806");
                }
            }
            timing () {
                related_pin : "S_N";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0671, 0.1337", \
                            "0.1055, 0.1723");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0833, 0.1779", \
                            "0.0887, 0.1814");
                }
            }
            timing () {
                related_pin : "S_N";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0672, 0.1338", \
                            "0.1056, 0.1724");
                }
                rise_transition ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0834, 0.1780", \
                            "0.0888, 0.1815");
                }
            }
            timing () {
                related_pin : "A0";
                cell_rise ("del_2_2") {
                    index_1 ("0.0100000000, 0.1224740000");
                    index_2 ("0.0005000000, 0.0062013800");
                    values ("0.0412, 0.0993", \
                            "0.0688, 0.1275");
                }
            }
        }
    }
}
