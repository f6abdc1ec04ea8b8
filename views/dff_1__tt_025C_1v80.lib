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
        cell_leakage_power : 0.0428583;
        leakage_power () {
            value : 0.0398378;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0446308;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0472289;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0397370;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0423799;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0446193;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0420777;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0423549;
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
            capacitance : 0.0017776;
            rise_capacitance : 0.0017810;
            fall_capacitance : 0.0017741;
            clock : "true";
            direction : "input";
            max_transition : 0.6507428;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0156142, 0.0152080, 0.0149649");
                }
                fall_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0237780, 0.0233085, 0.0231972");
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
                           "-0.0288574, 0.0757324");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.1828857, 0.3736084", \
                           "0.0516357, 0.2428711");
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
                    values("0.0390560, 0.0439737, 0.0770438", \
                           "0.0386581, 0.0435758, 0.0766459", \
                           "0.0384184, 0.0433357, 0.0764046");
                }
                fall_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0369432, 0.0321990, -0.0004543", \
                           "0.0365033, 0.0317587, -0.0008933", \
                           "0.0361820, 0.0314345, -0.0012061");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.2911752, 0.3289258, 0.5365330", \
                           "0.3325541, 0.3703056, 0.5779509", \
                           "0.4421397, 0.4798940, 0.6876917");
                }
                cell_fall ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.3138475, 0.3533455, 0.4898109", \
                           "0.3553104, 0.3947921, 0.5312571", \
                           "0.4590962, 0.4985974, 0.6352970");
                }
                rise_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0382382, 0.0788606, 0.3474222", \
                           "0.0382433, 0.0788835, 0.3474338", \
                           "0.0382577, 0.0789589, 0.3474872");
                }
                fall_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0504548, 0.0778699, 0.1793111", \
                           "0.0504539, 0.0778739, 0.1793096", \
                           "0.0505314, 0.0780027, 0.1794507");
                }
            }
        }
    }
}
