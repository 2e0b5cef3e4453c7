/* ------------------------------------------------------------------------------
   inverters.lib      Two cells with round figures for hand sums
   ------------------------------------------------------------------------------ */

library ("inverters") {
    capacitive_load_unit(1.0000000000, "pf");
    leakage_power_unit : "1nW";

    cell ("sky130_fd_sc_hd__clkinv_1") {
        cell_leakage_power : 1.8000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("scalar") {
                    values("0.0020000000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    values("0.0040000000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_1") {
        cell_leakage_power : 3.6000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0010000000, 0.0030000000");
                    values("0.0010000000, 0.0030000000", \
                        "0.0010000000, 0.0030000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0010000000, 0.0030000000");
                    values("0.0030000000, 0.0050000000", \
                        "0.0030000000, 0.0050000000");
                }
            }
        }
    }
}
