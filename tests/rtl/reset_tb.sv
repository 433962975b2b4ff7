`timescale 1ns / 1ps

module reset_tb;

    localparam int WIDTH = 35;
    localparam int RESET_CYCLES = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic [1:0] gain = 2'd2;
    logic [1:0] cdsg = 2'd1;
    logic [4:0] trim = 5'd22;
    logic [1:0] lpf = 2'd3;
    logic       cal = 1'b1;

    logic       rst, s1, sin, can, rrst, az, clr, strobe, gate, valid, ovr, unr;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [1:0] lpfo;
    logic [9:0] dout;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int samples = 0;
    int cycle = 0;

    bulroic_ctrl dut (
        .clk, .rst_n, .start, .comp, .gain, .cdsg, .trim, .lpf, .cal,
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .gate,
        .dout, .valid, .ovr, .unr
    );

    assign outputs = {lpfo, rst, s1, sin, can, rrst, az, clr, strobe, cfen, cdsen, trimo, gate, dout, valid, ovr, unr};

    always #10 clk = !clk;

    function automatic string port_name(input int index);
        case (index)
            34: return "lpfo[1]";
            33: return "lpfo[0]";
            32: return "rst";
            31: return "s1";
            30: return "sin";
            29: return "can";
            28: return "rrst";
            27: return "az";
            26: return "clr";
            25: return "strobe";
            13: return "gate";
            2: return "valid";
            1: return "ovr";
            0: return "unr";
        endcase
        if (index >= 22) return $sformatf("cfen[%0d]", index - 22);
        if (index >= 19) return $sformatf("cdsen[%0d]", index - 19);
        if (index >= 14) return $sformatf("trimo[%0d]", index - 14);
        return $sformatf("dout[%0d]", index - 3);
    endfunction

    task automatic sample(input int cycle, input string phase);
        samples++;
        for (int i = 0; i < WIDTH; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("unknown %s = %b, %0d cycles after reset, clk %s", port_name(i), outputs[i],
                         cycle, phase);
            end
        end
    endtask

    // idle samples in both clock phases, since strobe follows clk
    int checkpoints[6] = '{1, 2, 3, 10, 50, 200};

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) #5 rst_n = 1'b1;
        foreach (checkpoints[i]) begin
            while (cycle < checkpoints[i]) begin
                @(posedge clk);
                cycle++;
            end
            #5 sample(cycle, "high");
            @(negedge clk) #5 sample(cycle, "low");
        end
        $display("reset: %0d of %0d output bits unknown over %0d samples", $countones(unknown), WIDTH,
                 samples);
        $finish;
    end

endmodule
