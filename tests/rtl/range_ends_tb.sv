`timescale 1ns / 1ps

module range_ends_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic [9:0] dout;
    logic       valid, ovr, unr, strobe;
    logic       rst, s1, sin, can, rrst, az, clr, gate;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [1:0] lpfo;

    int failures = 0;
    int checks = 0;
    int trip_at;
    logic [1:0] lpf = 2'd0;
    int strobe_count;

    bulroic_ctrl dut (
        .clk, .rst_n, .start, .comp,
        .gain(2'd0), .cdsg(2'd0), .trim(5'd12), .lpf, .cal(1'b0),
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .gate,
        .dout, .valid, .ovr, .unr
    );

    always #10 clk = !clk;

    // comparator: answers every strobe after answer_ns, and is high from strobe trip_at on
    // (trip_at 0: high from the start, below 0: never)
    int answer_ns = 3;

    always @(posedge strobe) begin
        strobe_count = strobe_count + 1;
        comp <= #(answer_ns) (trip_at == 0 || (trip_at > 0 && strobe_count >= trip_at));
    end

    function automatic int from_gray(input logic [9:0] g);
        logic [9:0] b;
        b[9] = g[9];
        for (int i = 8; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
        return b;
    endfunction

    // a line whose comparator holds start_level from the line before until the first strobe
    task automatic line(input int trip, input int code, input bit over, input bit under,
                        input bit start_level = 1'b0, input int answer = 3);
        strobe_count = 0;
        trip_at = trip;
        answer_ns = answer;
        comp = start_level;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (valid === 1'b1);
        checks++;
        if (from_gray(dout) !== code || ovr !== over || unr !== under) begin
            failures++;
            $display("FAIL trip %0d, comp %b at start, answer %0d ns: code %0d ovr %b unr %b, expected %0d %b %b",
                     trip, start_level, answer, from_gray(dout), ovr, unr, code, over, under);
        end
        wait (rst === 1'b1 && dut.running === 1'b0);
        repeat (5) @(posedge clk);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        line(2, 1, 0, 0);
        line(103, 102, 0, 0);
        line(1, 0, 0, 1);
        line(0, 0, 0, 1);
        line(1022, 1021, 0, 0);
        line(1023, 1022, 0, 0);
        line(1024, 1023, 0, 0);
        line(-1, 1023, 1, 0);

        // COMP still high from the line before, answering late in the count
        line(103, 102, 0, 0, 1'b1, 3);
        line(103, 102, 0, 0, 1'b1, 18);
        line(2, 1, 0, 0, 1'b1, 18);
        line(1, 0, 0, 1, 1'b1, 18);
        line(-1, 1023, 1, 0, 1'b1, 18);
        line(1024, 1023, 0, 0, 1'b0, 18);

        // the longest line, whose count passes 4095
        lpf = 2'd3;
        line(1024, 1023, 0, 0);
        line(-1, 1023, 1, 0);
        line(1, 0, 0, 1);
        line(103, 102, 0, 0);
        lpf = 2'd0;

        $display("range_ends: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

    initial begin
        #800ms;
        $display("range_ends: timeout");
        $display("range_ends: 0 passed, 1 failed");
        $finish;
    end

endmodule
