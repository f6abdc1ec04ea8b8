/* toy.lib: a hand-written Liberty case for tests/char.test (not a characterisation result).
   Its figures are made up and chosen unequal, so that a test can tell min from max,
   rise from fall and row from column. */
library ("ebb_scan__toy") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    lu_table_template ("ebb_del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.5000000");
        index_2("0.0005000, 0.0030000, 0.0200000");
    }
    lu_table_template ("ebb_con_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000, 0.5000000");
        index_2("0.0100000, 0.5000000");
    }
    power_lut_template ("ebb_pwr_in_2") {
        variable_1 : "input_transition_time";
        index_1("0.0100000, 0.5000000");
    }
    power_lut_template ("ebb_pwr_out_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.5000000");
        index_2("0.0005000, 0.0030000, 0.0200000");
    }
    cell ("dff_1") {
        area : 40.0384000;
        cell_leakage_power : 0.0500000;
        leakage_power () {
            value : 0.0400000;
            when : "!CLK&!D&!Q";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020000;
            rise_capacitance : 0.0021000;
            fall_capacitance : 0.0019000;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_2") {
                    index_1("0.0100000, 0.5000000");
                    values("0.0090000, 0.0091000");
                }
                fall_power ("ebb_pwr_in_2") {
                    index_1("0.0100000, 0.5000000");
                    values("0.0120000, 0.0121000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0015000;
            rise_capacitance : 0.0016000;
            fall_capacitance : 0.0014000;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("ebb_con_2_2") {
                    values("0.1200000, 0.1500000", \
                           "0.1000000, 0.1300000");
                }
                fall_constraint ("ebb_con_2_2") {
                    values("0.0900000, 0.1100000", \
                           "0.0700000, 0.0800000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("ebb_con_2_2") {
                    values("-0.0300000, -0.0200000", \
                           "0.0100000, 0.0200000");
                }
                fall_constraint ("ebb_con_2_2") {
                    values("0.0100000, 0.0300000", \
                           "0.0400000, 0.0500000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("ebb_pwr_out_2_3") {
                    values("0.0200000, 0.0210000, 0.0220000", \
                           "0.0230000, 0.0240000, 0.0250000");
                }
                fall_power ("ebb_pwr_out_2_3") {
                    values("0.0100000, 0.0110000, 0.0120000", \
                           "0.0130000, 0.0140000, 0.0150000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_2_3") {
                    values("0.3000000, 0.3300000, 0.4500000", \
                           "0.3600000, 0.3900000, 0.5100000");
                }
                cell_fall ("ebb_del_2_3") {
                    values("0.2800000, 0.3100000, 0.4000000", \
                           "0.3400000, 0.3700000, 0.4600000");
                }
                rise_transition ("ebb_del_2_3") {
                    values("0.0300000, 0.0500000, 0.1600000", \
                           "0.0400000, 0.0600000, 0.1700000");
                }
                fall_transition ("ebb_del_2_3") {
                    values("0.0200000, 0.0400000, 0.1200000", \
                           "0.0300000, 0.0500000, 0.1300000");
                }
            }
        }
    }
}
