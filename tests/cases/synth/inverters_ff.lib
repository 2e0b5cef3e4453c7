/* ------------------------------------------------------------------------------
   inverters_ff.lib      The cells of inverters.lib in fF, ps and pW
   ------------------------------------------------------------------------------ */

/* Internal energies are in fF V^2 = fJ here, against pJ in inverters.lib. */
library ("inverters_ff") {
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    current_unit : "1uA";
    capacitive_load_unit(1.0000000000, "ff");
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("sky130_fd_sc_hd__clkinv_1") {
        cell_leakage_power : 1800.0000000;
        pin ("A") {
            capacitance : 2.0000000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("scalar") {
                    values("2.0000000000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    values("4.0000000000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__clkbuf_1") {
        cell_leakage_power : 3600.0000000;
        pin ("A") {
            capacitance : 2.0000000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("1.0000000000, 3.0000000000");
                    values("1.0000000000, 3.0000000000", \
                        "1.0000000000, 3.0000000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("10.000000000, 1500.0000000");
                    index_2("1.0000000000, 3.0000000000");
                    values("3.0000000000, 5.0000000000", \
                        "3.0000000000, 5.0000000000");
                }
            }
        }
    }
}
