/* dff_1, corner ss (ss_100C_1v60): written by ebb::sim (lib/ebb/sim.tcl, lib/ebb/liberty.tcl).
   ngspice on dff_1.rc.spice, models sky130.lib.spice section ss,
   100 C, VPWR = VPB = 1.60 V, one ngspice process, one thread.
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
library ("ebb_scan__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000;
        process : 1.0000000;
        temperature : 100.0000000;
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
    nom_temperature : 100.0000000;
    nom_voltage : 1.6000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000);
    voltage_map("VPWR", 1.6000000);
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
        cell_leakage_power : 0.0491781;
        leakage_power () {
            value : 0.0452233;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0522845;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0531292;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0452343;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0458492;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0534073;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0525577;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0457392;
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
            capacitance : 0.0018223;
            rise_capacitance : 0.0018253;
            fall_capacitance : 0.0018193;
            clock : "true";
            direction : "input";
            max_transition : 0.6507428;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0222963, 0.0221266, 0.0220483");
                }
                fall_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0226952, 0.0224269, 0.0214856");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018905;
            rise_capacitance : 0.0019463;
            fall_capacitance : 0.0018348;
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
                    values("0.0859863, 0.2664551", \
                           "-0.0632080, 0.1080322");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.2408203, 0.4433350", \
                           "0.0167725, 0.2192871");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                /* pushout criterion: 10 % CLK-to-Q; bisection 12 steps */
                rise_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0512695, -0.2158203", \
                           "0.0937500, -0.0620117");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.0346680, -0.1660156", \
                           "0.2314453, 0.0278320");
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
                    values("0.0541497, 0.0580391, 0.0840673", \
                           "0.0539853, 0.0578747, 0.0838919", \
                           "0.0539314, 0.0578208, 0.0837602");
                }
                fall_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0550460, 0.0514381, 0.0259530", \
                           "0.0555712, 0.0519633, 0.0264782", \
                           "0.0549138, 0.0513044, 0.0258185");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.6551141, 0.7275710, 1.1079470", \
                           "0.7032583, 0.7757153, 1.1560942", \
                           "0.9065523, 0.9790074, 1.3596621");
                }
                cell_fall ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.5521716, 0.6293167, 0.8846708", \
                           "0.6010235, 0.6781611, 0.9335113", \
                           "0.8031172, 0.8802414, 1.1356129");
                }
                rise_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0698338, 0.1435734, 0.6264737", \
                           "0.0698361, 0.1435720, 0.6264744", \
                           "0.0698201, 0.1436816, 0.6265745");
                }
                fall_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0864873, 0.1377043, 0.3499972", \
                           "0.0864851, 0.1377043, 0.3499966", \
                           "0.0864821, 0.1377373, 0.3500176");
                }
            }
        }
    }
}
