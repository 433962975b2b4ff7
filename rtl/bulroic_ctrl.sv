`timescale 1ns / 1ns

module bulroic_ctrl #(
    parameter int RST_END   = 300,
    parameter int AZ_END    = 480,
    parameter int S1_END    = 500,
    parameter int GATE_END  = 1300,
    parameter int SIN_END   = 1650,
    parameter int LINE_END  = 2700,
    parameter int SIN_END_1 = 1870,
    parameter int SIN_END_2 = 2525,
    parameter int SIN_END_3 = 2745,
    parameter int SYNC_LAG  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    input  logic [1:0] gain,
    input  logic [1:0] cdsg,
    input  logic [4:0] trim,
    input  logic [1:0] lpf,
    input  logic       cal,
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
    output logic [1:0] lpfo,
    output logic       gate,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ovr,
    output logic       unr
);

    localparam int LAST_STROBE = 1024;
    localparam int CONV_COUNTS = LINE_END - SIN_END;

    logic        running, running_next;
    logic [12:0] count, count_next;
    logic [3:0]  count_low;
    logic [8:0]  count_high;
    logic        line_last;
    logic        rst_next, az_next, s1_next, sin_next, gate_next, can_next, conv_next;
    logic        conv;
    logic        comp_meta, comp_sync;
    logic        take, tripped, capture;
    logic [1:0]  gain_q, cdsg_q;
    logic        cal_q;
    logic [12:0] sin_end, line_end, first_check, last_check;

    // Every clock gate but STROBE's is also open while RST_N is low, so that a reset held from
    // power-up, which gives the simulator no negedge, still reaches each register at a clock edge.
    logic        strobe_en, sync_en, count_en, phase_en, flag_en, dout_en, config_en;
    logic        sync_clk, count_clk, phase_clk, flag_clk, dout_clk, config_clk;

    // S2 follows the LPF setting, and the conversion keeps its length after SIN_END.
    // Strobe k fires at the k-th clk edge after the ramp's release and is seen on comp_sync
    // when count reads sin_end + k + SYNC_LAG, so the code is count - first_check.
    always_comb begin
        case (lpfo)
            2'd0: sin_end = 13'(SIN_END);
            2'd1: sin_end = 13'(SIN_END_1);
            2'd2: sin_end = 13'(SIN_END_2);
            default: sin_end = 13'(SIN_END_3);
        endcase
        line_end    = sin_end + 13'(CONV_COUNTS);
        first_check = sin_end + 13'(SYNC_LAG + 1);
        last_check  = sin_end + 13'(LAST_STROBE + SYNC_LAG);
    end

    // line sequencer
    assign line_last = count == line_end - 13'd1;

    always_comb begin
        if (!running) begin
            running_next = start;
            count_next   = '0;
        end else if (line_last) begin
            running_next = 1'b0;
            count_next   = '0;
        end else begin
            running_next = 1'b1;
            count_next   = count + 13'd1;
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
        else        count_high <= count_next[12:4];
    end

    assign count = {count_high, count_low};

    // phases, clocked only when one of them changes
    always_comb begin
        rst_next  = !running || count < 13'(RST_END - 1);
        az_next   = !running || count < 13'(AZ_END - 1);
        s1_next   = !running || count < 13'(S1_END - 1);
        sin_next  = !running || count < sin_end - 13'd1;
        gate_next = running && !cal_q && count >= 13'(S1_END - 1) && count < 13'(GATE_END - 1);
        conv_next = running && count >= sin_end - 13'd1 && count < line_end - 13'd1;
    end

    // A calibration line holds the canceller drive from S1_END until RST closes again, so the
    // drive's return lands in the reset and never reaches the held CDS output.
    assign can_next = running && count >= 13'(S1_END - 1) && (cal_q || count < 13'(GATE_END - 1));

    assign phase_en = !rst_n || {running_next, rst_next, az_next, s1_next, sin_next, gate_next, can_next, conv_next}
                                != {running, rst, az, s1, sin, gate, can, conv};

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
            can     <= can_next;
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
    assign tripped   = count >= first_check && comp_sync;
    assign capture   = strobe_en && (tripped || count == last_check);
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
            unr   <= tripped && count == first_check;
        end
    end

    // an over-range line reaches last_check, where the code is 1023
    always_ff @(posedge dout_clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= gray(count - first_check);
    end

    function automatic logic [9:0] gray(input logic [12:0] binary);
        return binary[9:0] ^ (binary[9:0] >> 1);
    endfunction

    // static configuration, taken at each line's start
    always_ff @(posedge config_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_q <= '0;
            cdsg_q <= '0;
            trimo  <= '0;
            lpfo   <= '0;
            cal_q  <= 1'b0;
        end else begin
            gain_q <= gain;
            cdsg_q <= cdsg;
            trimo  <= trim;
            lpfo   <= lpf;
            cal_q  <= cal;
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
