`timescale 1ns / 1ps

module line_tb;

    localparam int LINE_CLOCKS = 2700;
    localparam int TRIP_STROBE = 135;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic       rst, s1, sin, can, rrst, az, clr, strobe, gate, valid, ovr, unr;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [1:0] lpfo;
    logic [9:0] dout;
    int strobes = 0;

    bulroic_ctrl dut (
        .clk, .rst_n, .start, .comp,
        .gain(2'd0), .cdsg(2'd0), .trim(5'd16), .lpf(2'd0), .cal(1'b0),
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .gate,
        .dout, .valid, .ovr, .unr
    );

    always #10 clk = !clk;

    // comparator of a 0.08 pC line over its dark pedestal, deciding 5 ns after each strobe
    always @(posedge strobe) begin
        strobes++;
        comp <= #5 strobes >= TRIP_STROBE;
    end

    // one line from START, dumped down to the cell pins, which read_vcd annotates
    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        $dumpfile("line.vcd");
        $dumpvars(2, dut);
        @(negedge clk) start = 1'b0;
        repeat (LINE_CLOCKS) @(negedge clk);
        $display("line: %0d strobes, code %b, valid %b", strobes, dout, valid);
        $finish;
    end

endmodule
