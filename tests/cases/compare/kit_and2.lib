/* Kit-style library of one cell with 2 x 2 tables, written for the kit comparison tests */
library ("kit_case") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("sky130_fd_sc_hd__and2_1") {
        area : 6.2560000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0014620000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0014960000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0500000000, 0.2000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1000000000, 0.2000000000", \
                        "0.3000000000, 0.4000000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0500000000, 0.2000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1100000000, 0.2100000000", \
                        "0.3100000000, 0.4100000000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0500000000, 0.2000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1200000000, 0.2200000000", \
                        "0.3200000000, 0.4200000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0500000000, 0.2000000000");
                    index_2("0.0020000000, 0.0100000000");
                    values("0.1300000000, 0.2300000000", \
                        "0.3300000000, 0.4300000000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
}
