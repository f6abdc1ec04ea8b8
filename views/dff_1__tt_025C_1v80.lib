/* dff_1, corner tt (tt_025C_1v80): written by ebb::sim (lib/ebb/sim.tcl, lib/ebb/liberty.tcl).
   ngspice on dff_1.rc.spice, models sky130.lib.spice section tt,
   25 C, VPWR = VPB = 1.80 V, one ngspice process, one thread.
   Delays 50 % to 50 %; transitions 20-80 %, slew_derate_from_library 1.0 (inputs driven as linear
   ramps of slew / 0.6 rail to rail).
   Setup and hold: bisection of the D edge, 12 steps inside a bracket whose ends are
   simulated first; the criterion is a CLK-to-Q pushout of 10 %: a D edge passes when Q reaches the
   captured value no later than 1.10 times the CLK-to-Q delay with D far from the
   edge, and holds it; the value written is the passing end. Q load during these runs
   0.0034346 pF.
   Internal energy: energy drawn from VPWR/VPB during the edge, in pJ. CLK: D constant and Q not
   switching, the larger of D = 0 and D = 1. Q: the CLK rising edge at which Q switches, less half
   of C(load) * VPWR^2 (leakage over the window not subtracted).
   Pin capacitance: charge from the driving source over one edge / VPWR, at the smallest slew;
   CLK the larger of D = 0 and D = 1; D with CLK low.
   Leakage: supply current 180.0 us into each (CLK, D, Q) state; cell_leakage_power is the mean. */
library ("ebb_scan__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000;
        process : 1.0000000;
        temperature : 25.0000000;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000;
    nom_temperature : 25.0000000;
    nom_voltage : 1.8000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000);
    voltage_map("VPWR", 1.8000000);
    lu_table_template ("ebb_del_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034346, 0.0235923");
    }
    lu_table_template ("ebb_con_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000, 0.5000000");
        index_2("0.0100000, 0.5000000");
    }
    power_lut_template ("ebb_pwr_in_3") {
        variable_1 : "input_transition_time";
        index_1("0.0100000, 0.1224745, 0.6507428");
    }
    power_lut_template ("ebb_pwr_out_3_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000, 0.1224745, 0.6507428");
        index_2("0.0005000, 0.0034346, 0.0235923");
    }

    cell ("dff_1") {
        area : 40.0384000;
        cell_leakage_power : 0.0444396;
        leakage_power () {
            value : 0.0412106;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0460066;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0464616;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0414034;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0454679;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0475859;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0417886;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0455921;
            when : "!CLK&D&Q";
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
            capacitance : 0.0018671;
            rise_capacitance : 0.0018699;
            fall_capacitance : 0.0018642;
            clock : "true";
            direction : "input";
            max_transition : 0.6507428;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0281387, 0.0277545, 0.0278077");
                }
                fall_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0290037, 0.0284955, 0.0275144");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0019837;
            rise_capacitance : 0.0020016;
            fall_capacitance : 0.0019658;
            clock : "false";
            direction : "input";
            max_transition : 0.5000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                /* pushout criterion: 10 % CLK-to-Q; bisection 12 steps */
                rise_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.0413818, 0.1572510", \
                           "-0.0468018, 0.0541992");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.1546875, 0.3495117", \
                           "0.0024170, 0.1977539");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                /* pushout criterion: 10 % CLK-to-Q; bisection 12 steps */
                rise_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0244141, -0.1269531", \
                           "0.0610352, -0.0297852");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.0097656, -0.1757812", \
                           "0.1459961, -0.0410156");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.0235923;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0680358, 0.0729550, 0.1059971", \
                           "0.0676520, 0.0725711, 0.1056129", \
                           "0.0677051, 0.0726240, 0.1056650");
                }
                fall_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0698466, 0.0652266, 0.0329409", \
                           "0.0702444, 0.0656239, 0.0333376", \
                           "0.0696169, 0.0649921, 0.0327027");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.3970267, 0.4447863, 0.7055410", \
                           "0.4381933, 0.4859547, 0.7467162", \
                           "0.5646149, 0.6124021, 0.8732811");
                }
                cell_fall ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.3394782, 0.3894151, 0.5505059", \
                           "0.3816241, 0.4315545, 0.5926371", \
                           "0.5039321, 0.5538797, 0.7150409");
                }
                rise_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0442534, 0.0959230, 0.4392668", \
                           "0.0442657, 0.0959261, 0.4392687", \
                           "0.0442595, 0.0960248, 0.4392960");
                }
                fall_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0559689, 0.0879587, 0.2162642", \
                           "0.0559823, 0.0879556, 0.2162656", \
                           "0.0560345, 0.0880687, 0.2163237");
                }
            }
        }
    }
}
