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
        area : 27.5264000;
        cell_leakage_power : 0.0429307;
        leakage_power () {
            value : 0.0399159;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0447122;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0473121;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0398202;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0424466;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0446848;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0421408;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0424134;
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
            capacitance : 0.0017803;
            rise_capacitance : 0.0017837;
            fall_capacitance : 0.0017769;
            clock : "true";
            direction : "input";
            max_transition : 0.6507428;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0154626, 0.0150546, 0.0148114");
                }
                fall_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0236841, 0.0232119, 0.0231003");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0021050;
            rise_capacitance : 0.0021073;
            fall_capacitance : 0.0021027;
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
                    values("0.0583008, 0.1731445", \
                           "-0.0283447, 0.0757324");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.1813477, 0.3720703", \
                           "0.0500977, 0.2408203");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                /* pushout criterion: 10 % CLK-to-Q; bisection 12 steps */
                rise_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0278320, -0.1254883", \
                           "0.0483398, -0.0405273");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0449219, -0.2314453", \
                           "0.0727539, -0.1118164");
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
                    values("0.0391892, 0.0441063, 0.0771882", \
                           "0.0387846, 0.0437017, 0.0767835", \
                           "0.0385335, 0.0434502, 0.0765299");
                }
                fall_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0371573, 0.0324734, 0.0002496", \
                           "0.0367273, 0.0320426, -0.0001835", \
                           "0.0364246, 0.0317381, -0.0004943");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.2884652, 0.3228278, 0.5090564", \
                           "0.3298092, 0.3641720, 0.5504388", \
                           "0.4390951, 0.4734666, 0.6598978");
                }
                cell_fall ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.3151186, 0.3543027, 0.4909230", \
                           "0.3567652, 0.3959307, 0.5325266", \
                           "0.4606368, 0.4998152, 0.6365629");
                }
                rise_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0364500, 0.0724245, 0.3110322", \
                           "0.0364620, 0.0724444, 0.3110502", \
                           "0.0364816, 0.0725161, 0.3111302");
                }
                fall_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0521310, 0.0791146, 0.1778968", \
                           "0.0521304, 0.0791137, 0.1779011", \
                           "0.0521805, 0.0792121, 0.1780553");
                }
            }
        }
    }
}
