// dff_1: positive-edge D flip-flop of ebb-scan, functional model with a specify block.
// Written by ebb::lib_::write_verilog (lib/ebb/liberty.tcl). The specify values were read from
// the Liberty file dff_1__tt_025C_1v80.lib: CLK-to-Q at CLK slew 0.0100000 ns and Q load
// 0.0034346 pF; setup and hold at CLK slew 0.0100000 ns and D slew
// 0.0100000 ns, each the greater of its rise and fall constraint. Units ns.
`timescale 1ns / 1ps
module dff_1 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input CLK;
    input D;
    output Q;
`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif
    reg Q;
    always @(posedge CLK) Q <= D;
    specify
        (posedge CLK => (Q : D)) = (0.385, 0.370);
        $setuphold(posedge CLK, D, 0.205, 0.024);
    endspecify
endmodule
