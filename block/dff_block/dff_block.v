// dff_block: the small routed block of ebb-scan (issue 2, sign-off gate 7).
// An 8-bit shift register and a 4-bit counter with enable and synchronous
// clear.  Every flop is an instance of the project's double-height dff_1
// (written out below, never inferred), so that no flop of the kit can appear;
// the logic between them is left to Yosys, which maps it to sky130_fd_sc_hd cells.
module dff_block (
    input  wire       clk,
    input  wire       din,
    input  wire       en,
    input  wire       clr,
    output wire       dout,
    output wire [3:0] cnt
);
    wire [7:0] sr;
    wire [3:0] cnt_d;

    assign dout  = sr[7];
    assign cnt_d = clr ? 4'd0 : (en ? cnt + 4'd1 : cnt);

    dff_1 sr_0 (.CLK(clk), .D(din),   .Q(sr[0]));
    dff_1 sr_1 (.CLK(clk), .D(sr[0]), .Q(sr[1]));
    dff_1 sr_2 (.CLK(clk), .D(sr[1]), .Q(sr[2]));
    dff_1 sr_3 (.CLK(clk), .D(sr[2]), .Q(sr[3]));
    dff_1 sr_4 (.CLK(clk), .D(sr[3]), .Q(sr[4]));
    dff_1 sr_5 (.CLK(clk), .D(sr[4]), .Q(sr[5]));
    dff_1 sr_6 (.CLK(clk), .D(sr[5]), .Q(sr[6]));
    dff_1 sr_7 (.CLK(clk), .D(sr[6]), .Q(sr[7]));

    dff_1 cnt_0 (.CLK(clk), .D(cnt_d[0]), .Q(cnt[0]));
    dff_1 cnt_1 (.CLK(clk), .D(cnt_d[1]), .Q(cnt[1]));
    dff_1 cnt_2 (.CLK(clk), .D(cnt_d[2]), .Q(cnt[2]));
    dff_1 cnt_3 (.CLK(clk), .D(cnt_d[3]), .Q(cnt[3]));
endmodule
