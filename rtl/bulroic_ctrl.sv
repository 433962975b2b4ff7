`timescale 1ns / 1ns

module bulroic_ctrl #(
    parameter int RST_END   = 300,
    parameter int AZ_END    = 480,
    parameter int S1_END    = 500,
    parameter int GATE_END  = 1300,
    parameter int SIN_END   = 1650,
    parameter int LINE_END  = 2700,
    parameter int SYNC_LAG  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    input  logic [1:0] gain,
    input  logic [1:0] cdsg,
    input  logic [4:0] trim,
    output logic       rst,
    output logic       s1,
    output logic       sin,
    output logic       can,
    output logic       rrst,
    output logic       az,
    output logic       clr,
    output logic       strobe,
    output logic [2:0] cfen,
    output logic [2:0] cdsen,
    output logic [4:0] trimo,
    output logic       gate,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ovr,
    output logic       unr
);

    localparam int LAST_STROBE = 1024;

    // Strobe k fires at the k-th clk edge after the ramp's release and is seen on comp_sync
    // when count reads SIN_END + k + SYNC_LAG, so the code is count - FIRST_CHECK.
    localparam logic [11:0] FIRST_CHECK = 12'(SIN_END + SYNC_LAG + 1);
    localparam logic [11:0] LAST_CHECK  = 12'(SIN_END + LAST_STROBE + SYNC_LAG);

    logic        running, running_next;
    logic [11:0] count, count_next;
    logic [3:0]  count_low;
    logic [7:0]  count_high;
    logic        line_last;
    logic        rst_next, az_next, s1_next, sin_next, gate_next, conv_next;
    logic        conv;
    logic        comp_meta, comp_sync;
    logic        take, tripped, capture;
    logic [1:0]  gain_q, cdsg_q;

    // Every clock gate but STROBE's is also open while RST_N is low, so that a reset held from
    // power-up, which gives the simulator no negedge, still reaches each register at a clock edge.
    logic        strobe_en, sync_en, count_en, phase_en, flag_en, dout_en, config_en;
    logic        sync_clk, count_clk, phase_clk, flag_clk, dout_clk, config_clk;

    // line sequencer
    assign line_last = count == LINE_END[11:0] - 12'd1;

    always_comb begin
        if (!running) begin
            running_next = start;
            count_next   = '0;
        end else if (line_last) begin
            running_next = 1'b0;
            count_next   = '0;
        end else begin
            running_next = 1'b1;
            count_next   = count + 12'd1;
        end
    end

    // The high count bits take the clock only on a carry out of the low nibble or at the
    // line's end. The count is always zero while the sequencer is idle.
    assign count_en = !rst_n || count_low == 4'hf || line_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count_low <= '0;
        else        count_low <= count_next[3:0];
    end

    always_ff @(posedge count_clk or negedge rst_n) begin
        if (!rst_n) count_high <= '0;
        else        count_high <= count_next[11:4];
    end

    assign count = {count_high, count_low};

    // phases, clocked only when one of them changes
    always_comb begin
        rst_next  = !running || count < RST_END[11:0] - 12'd1;
        az_next   = !running || count < AZ_END[11:0] - 12'd1;
        s1_next   = !running || count < S1_END[11:0] - 12'd1;
        sin_next  = !running || count < SIN_END[11:0] - 12'd1;
        gate_next = running && count >= S1_END[11:0] - 12'd1 && count < GATE_END[11:0] - 12'd1;
        conv_next = running && count >= SIN_END[11:0] - 12'd1 && count < LINE_END[11:0] - 12'd1;
    end

    assign phase_en = !rst_n || {running_next, rst_next, az_next, s1_next, sin_next, gate_next, conv_next}
                                != {running, rst, az, s1, sin, gate, conv};

    always_ff @(posedge phase_clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            rst     <= 1'b1;
            az      <= 1'b1;
            s1      <= 1'b1;
            sin     <= 1'b1;
            rrst    <= 1'b1;
            gate    <= 1'b0;
            can     <= 1'b0;
            conv    <= 1'b0;
        end else begin
            running <= running_next;
            rst     <= rst_next;
            az      <= az_next;
            s1      <= s1_next;
            sin     <= sin_next;
            rrst    <= sin_next;
            gate    <= gate_next;
            can     <= gate_next;
            conv    <= conv_next;
        end
    end

    // strobe: the kit's clock gate, whose enable latch is open while clk is low. VALID stands
    // for the end of the count, since it is cleared at START and set only by the capture.
    assign strobe_en = conv && !valid;

    // The comparator's hold latch is cleared whenever no strobe can come, so every conversion
    // starts from a cleared latch and one taken after its last strobe leaves nothing behind.
    assign clr = !strobe_en;

    sg13g2_lgcp_1 strobe_gate (
        .CLK  (clk),
        .GATE (strobe_en),
        .GCLK (strobe)
    );

    // comparator synchroniser, clocked with the strobes
    assign sync_en = !rst_n || strobe_en;

    sg13g2_lgcp_1 sync_gate (
        .CLK  (clk),
        .GATE (sync_en),
        .GCLK (sync_clk)
    );

    always_ff @(posedge sync_clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end
    end

    // capture
    assign take      = !running && start;
    assign tripped   = count >= FIRST_CHECK && comp_sync;
    assign capture   = strobe_en && (tripped || count == LAST_CHECK);
    assign flag_en   = !rst_n || take || capture;
    assign dout_en   = !rst_n || capture;
    assign config_en = !rst_n || take;

    always_ff @(posedge flag_clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            ovr   <= 1'b0;
            unr   <= 1'b0;
        end else if (take) begin
            valid <= 1'b0;
            ovr   <= 1'b0;
            unr   <= 1'b0;
        end else begin
            valid <= 1'b1;
            ovr   <= !tripped;
            unr   <= tripped && count == FIRST_CHECK;
        end
    end

    // an over-range line reaches LAST_CHECK, where the code is 1023
    always_ff @(posedge dout_clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= gray(count - FIRST_CHECK);
    end

    function automatic logic [9:0] gray(input logic [11:0] binary);
        return binary[9:0] ^ (binary[9:0] >> 1);
    endfunction

    // static configuration, taken at each line's start
    always_ff @(posedge config_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_q <= '0;
            cdsg_q <= '0;
            trimo  <= '0;
        end else begin
            gain_q <= gain;
            cdsg_q <= cdsg;
            trimo  <= trim;
        end
    end

    always_comb begin
        case (gain_q)
            2'd0: cfen = 3'b000;
            2'd1: cfen = 3'b001;
            2'd2: cfen = 3'b011;
            default: cfen = 3'b111;
        endcase
        case (cdsg_q)
            2'd0: cdsen = 3'b111;
            2'd1: cdsen = 3'b011;
            2'd2: cdsen = 3'b001;
            default: cdsen = 3'b000;
        endcase
    end

    // clock gates of the registers that load rarely
    sg13g2_lgcp_1 count_gate (
        .CLK  (clk),
        .GATE (count_en),
        .GCLK (count_clk)
    );

    sg13g2_lgcp_1 phase_gate (
        .CLK  (clk),
        .GATE (phase_en),
        .GCLK (phase_clk)
    );

    sg13g2_lgcp_1 flag_gate (
        .CLK  (clk),
        .GATE (flag_en),
        .GCLK (flag_clk)
    );

    sg13g2_lgcp_1 dout_gate (
        .CLK  (clk),
        .GATE (dout_en),
        .GCLK (dout_clk)
    );

    sg13g2_lgcp_1 config_gate (
        .CLK  (clk),
        .GATE (config_en),
        .GCLK (config_clk)
    );

endmodule
