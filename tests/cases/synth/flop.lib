/* ------------------------------------------------------------------------------
   flop.lib      A flip-flop whose clock pin tables give round energies
   ------------------------------------------------------------------------------ */

/* At 60 ps, midway along the slew index, a clock rise reads 15 fJ and a fall
   25 fJ, so a cycle reads 40 fJ. */
library ("flop") {
    capacitive_load_unit(1.0000000000, "pf");
    leakage_power_unit : "1nW";

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ", "IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0200000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1100000000");
                    values("0.0100000000, 0.0200000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
