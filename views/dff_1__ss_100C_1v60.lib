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
        area : 27.5264000;
        cell_leakage_power : 0.0457935;
        leakage_power () {
            value : 0.0415360;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0473254;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0475932;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0413271;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0445070;
            when : "CLK&D&Q";
        }
        leakage_power () {
            value : 0.0503565;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0496546;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0440484;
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
            capacitance : 0.0017358;
            rise_capacitance : 0.0017393;
            fall_capacitance : 0.0017324;
            clock : "true";
            direction : "input";
            max_transition : 0.6507428;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                rise_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0122595, 0.0120437, 0.0116296");
                }
                fall_power ("ebb_pwr_in_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    values("0.0185569, 0.0182942, 0.0179743");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0020548;
            rise_capacitance : 0.0020618;
            fall_capacitance : 0.0020478;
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
                    values("0.1090576, 0.2885010", \
                           "-0.0427002, 0.1326416");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("0.2890137, 0.4864014", \
                           "0.0839355, 0.2808105");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                /* pushout criterion: 10 % CLK-to-Q; bisection 12 steps */
                rise_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0581055, -0.2197266", \
                           "0.0795898, -0.0781250");
                }
                fall_constraint ("ebb_con_2_2") {
                    index_1("0.0100000, 0.5000000");
                    index_2("0.0100000, 0.5000000");
                    values("-0.0659180, -0.2622070", \
                           "0.1137695, -0.0805664");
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
                    values("0.0312832, 0.0351651, 0.0612846", \
                           "0.0310720, 0.0349539, 0.0610731", \
                           "0.0306754, 0.0345571, 0.0606598");
                }
                fall_power ("ebb_pwr_out_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0293131, 0.0256540, 0.0002165", \
                           "0.0290980, 0.0254388, 0.0000009", \
                           "0.0286585, 0.0249982, -0.0004427");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.4787378, 0.5301566, 0.7946822", \
                           "0.5267896, 0.5782080, 0.8427432", \
                           "0.7176927, 0.7691105, 1.0339774");
                }
                cell_fall ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.5025138, 0.5584748, 0.7642382", \
                           "0.5508805, 0.6068285, 0.8125775", \
                           "0.7374976, 0.7934284, 0.9992773");
                }
                rise_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0574550, 0.1075371, 0.4278712", \
                           "0.0574541, 0.1075409, 0.4278783", \
                           "0.0574803, 0.1075823, 0.4281027");
                }
                fall_transition ("ebb_del_3_3") {
                    index_1("0.0100000, 0.1224745, 0.6507428");
                    index_2("0.0005000, 0.0034346, 0.0235923");
                    values("0.0744627, 0.1139794, 0.2715704", \
                           "0.0744611, 0.1139860, 0.2715722", \
                           "0.0744639, 0.1140154, 0.2717051");
                }
            }
        }
    }
}
