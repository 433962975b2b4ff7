`timescale 1ns / 1ps

module bulroic_analog (
    input  logic       rst,
    input  logic       s1,
    input  logic       sin,
    input  logic       rrst,
    input  logic       az,
    input  logic       clr,
    input  logic       gate,
    input  logic       can,
    input  logic       strobe,
    input  logic [2:0] cfen,
    input  logic [2:0] cdsen,
    input  logic [4:0] trimo,
    input  logic [1:0] lpfo,
    input  real        charge_pc,
    output logic       comp,
    output real        out,
    output real        vlpf,
    output real        vcds,
    output real        vramp
);

    localparam real VREF_INT = 0.7;
    localparam real VPOS = 1.7;
    localparam real VCAL = 0.5;
    localparam real COUNT_NS = 20.0;
    localparam real STEP_NS = 5.0;

    // parameter table, in the order of the parameter file
    localparam int INT_GAIN = 0;
    localparam int TFT_TAU = 4;
    localparam int FT_ON = 5;
    localparam int FT_STEP = 6;
    localparam int FT_NET = 7;
    localparam int LPF_TAU = 8;
    localparam int CDS_GAIN = 12;
    localparam int CDS_RESET = 16;
    localparam int RAMP_HELD = 20;
    localparam int RAMP_START = 21;
    localparam int RAMP_SLOPE = 22;
    localparam int CMP_OFFSET = 23;
    localparam int CMP_GAIN = 24;
    localparam int CMP_DELAY = 25;
    localparam int CAN_BASE = 26;
    localparam int CAN_UNIT = 27;
    localparam int PARAMS = 28;

    real value [PARAMS];
    bit  given [PARAMS];
    bit  loaded = 1'b0;
    int  unknown_inputs = 0;
    real t_last = 0.0;
    int  strobes = 0;
    real vcds_first = 0.0;
    real vcds_stored = 0.0, vramp_stored = 0.0;

    real int_gain_v_per_pc [4];
    real cds_gain [4];
    real cds_reset_v [4];
    real lpf_tau_ns [4];
    real tft_tau_ns;
    real ft_on_pc, ft_step_pc, ft_net_pc;
    real can_base_pf, can_unit_pf;
    real ramp_held_v, ramp_start_v, ramp_slope_v_per_count, cmp_offset_v, cmp_gain, cmp_delay_ns;

    function automatic string param_name(input int index);
        case (index)
            TFT_TAU: return "tft_tau_us";
            FT_ON: return "ft_on_fc";
            FT_STEP: return "ft_step_fc";
            FT_NET: return "ft_net_fc";
            RAMP_HELD: return "ramp_held_v";
            RAMP_START: return "ramp_start_v";
            RAMP_SLOPE: return "ramp_slope_v_per_count";
            CMP_OFFSET: return "cmp_offset_v";
            CMP_GAIN: return "cmp_gain";
            CMP_DELAY: return "cmp_delay_ns";
            CAN_BASE: return "can_base_ff";
            CAN_UNIT: return "can_unit_ff";
        endcase
        if (index >= CDS_RESET) return $sformatf("cds_reset_v_%0d", index - CDS_RESET);
        if (index >= CDS_GAIN) return $sformatf("cds_gain_%0d", index - CDS_GAIN);
        if (index >= LPF_TAU) return $sformatf("lpf_tau_us_%0d", index - LPF_TAU);
        return $sformatf("int_gain_v_per_pc_%0d", index - INT_GAIN);
    endfunction

    task automatic set_param(input string name, input real number);
        int index = -1;
        for (int i = 0; i < PARAMS; i++)
            if (param_name(i) == name) index = i;
        if (index < 0) $fatal(1, "model: unknown parameter %s", name);
        if (given[index]) $fatal(1, "model: parameter %s given twice", name);
        if (number != number || number > 1e300 || number < -1e300)
            $fatal(1, "model: parameter %s is not finite", name);
        value[index] = number;
        given[index] = 1'b1;
    endtask

    function automatic bit is_number_character(input string character);
        string allowed = "0123456789+-.eE";
        for (int i = 0; i < allowed.len(); i++)
            if (character == allowed.substr(i, i)) return 1'b1;
        return 1'b0;
    endfunction

    // a number is digits, sign, point and exponent only, read to its end
    task automatic parse_number(input string word, output bit ok, output real number);
        string rest;
        ok = 1'b1;
        for (int i = 0; i < word.len(); i++)
            if (!is_number_character(word.substr(i, i))) ok = 1'b0;
        if (ok) ok = $sscanf(word, "%f%s", number, rest) == 1;
    endtask

    task automatic read_params(input string path);
        int file, found, line;
        string text, name, word, rest;
        real number;
        bit ok;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        line = 0;
        while ($fgets(text, file)) begin
            line++;
            found = $sscanf(text, "%s %s %s", name, word, rest);
            if (found <= 0 || name.substr(0, 0) == "#") continue;
            if (found != 2) $fatal(1, "model: %s:%0d is not a name and a value", path, line);
            parse_number(word, ok, number);
            if (!ok) $fatal(1, "model: %s:%0d: %s is not a number", path, line, word);
            set_param(name, number);
        end
        $fclose(file);
        use_params();
    endtask

    task automatic use_params();
        for (int i = 0; i < PARAMS; i++)
            if (!given[i]) $fatal(1, "model: parameter %s is missing", param_name(i));
        for (int g = 0; g < 4; g++) begin
            int_gain_v_per_pc[g] = value[INT_GAIN + g];
            cds_gain[g] = value[CDS_GAIN + g];
            cds_reset_v[g] = value[CDS_RESET + g];
            lpf_tau_ns[g] = 1e3 * value[LPF_TAU + g];
        end
        tft_tau_ns = 1e3 * value[TFT_TAU];
        ft_on_pc = 1e-3 * value[FT_ON];
        ft_step_pc = 1e-3 * value[FT_STEP];
        ft_net_pc = 1e-3 * value[FT_NET];
        ramp_held_v = value[RAMP_HELD];
        ramp_start_v = value[RAMP_START];
        ramp_slope_v_per_count = value[RAMP_SLOPE];
        cmp_offset_v = value[CMP_OFFSET];
        cmp_gain = value[CMP_GAIN];
        cmp_delay_ns = value[CMP_DELAY];
        can_base_pf = 1e-3 * value[CAN_BASE];
        can_unit_pf = 1e-3 * value[CAN_UNIT];
        if (!(tft_tau_ns > 0 && ramp_slope_v_per_count > 0 && cmp_gain > 0 && cmp_delay_ns >= 0))
            $fatal(1, "model: time constants, ramp slope, comparator gain and delay must be positive");
        if (!(can_base_pf >= 0 && can_unit_pf > 0))
            $fatal(1, "model: the canceller's capacitances must be positive");
        for (int g = 0; g < 4; g++)
            if (!(int_gain_v_per_pc[g] > 0 && cds_gain[g] > 0 && lpf_tau_ns[g] > 0))
                $fatal(1, "model: integrator and CDS gains and LPF time constants must be positive");

        t_last = $realtime;
        out = VREF_INT;
        vlpf = VREF_INT;
        vcds = cds_reset_v[0];
        vramp = ramp_held_v;
        vramp_stored = ramp_held_v;
        vcds_stored = vcds;
        loaded = 1'b1;
    endtask

    // control inputs as the blocks last saw them
    logic rst_on = 1'b1, s1_on = 1'b1, sin_on = 1'b1, rrst_on = 1'b1, az_on = 1'b1, clr_on = 1'b1, gate_on = 1'b0;
    logic can_on = 1'b0;
    logic [2:0] cf_banks = 3'b000, cds_banks = 3'b111;
    logic [4:0] trim_code = 5'd0;
    logic [1:0] lpf_code = 2'd0;

    function automatic bit known(input logic [4:0] level, input string name);
        if (!$isunknown(level)) return 1'b1;
        unknown_inputs++;
        $display("model: unknown %s at %0.1f ns", name, $realtime);
        return 1'b0;
    endfunction

    // integrator: OUT = VREF_INT + gain (q_pixel + q_feedthrough)

    real t_gate_on = 0.0, q_from = 0.0, q_held = 0.0;
    real q_feedthrough = 0.0;

    // 1/gain follows CF, which is 0.5 pF plus the enabled 0.5, 1 and 2 pF banks
    function automatic real charge_gain(input logic [2:0] banks);
        real inverse = 1.0 / int_gain_v_per_pc[0];
        for (int bank = 0; bank < 3; bank++)
            if (banks[bank]) inverse += 1.0 / int_gain_v_per_pc[bank + 1] - 1.0 / int_gain_v_per_pc[bank];
        return 1.0 / inverse;
    endfunction

    function automatic real q_pixel(input real t);
        if (!gate_on) return q_held;
        return q_from + (charge_pc - q_from) * (1.0 - $exp(-(t - t_gate_on) / tft_tau_ns));
    endfunction

    // The gate edge carries the TFT's share of the residual and the CAN edge the canceller's,
    // C(TRIM) (VPOS - VCAL) of signal sign, so a calibration line sees the canceller alone.
    function automatic real canceller_pc();
        return (can_base_pf + trim_code * can_unit_pf) * (VPOS - VCAL);
    endfunction

    function automatic real gate_residual_pc();
        return ft_on_pc + trim_code * ft_step_pc - canceller_pc();
    endfunction

    function automatic real integrator_out(input real t);
        if (rst_on) return VREF_INT;
        return VREF_INT + charge_gain(cf_banks) * (q_pixel(t) + q_feedthrough);
    endfunction

    // lpf: one pole of the LPF code's time constant, exact over a step for OUT held at the
    // step's middle, and preset to VREF_INT in reset

    function automatic real lpf_step(input real v, input real vin, input real dt);
        return vin + (v - vin) * $exp(-dt / lpf_tau_ns[lpf_code]);
    endfunction

    // cds: VCDS = cds_reset_v - cds_gain (VLPF - VLPF at S1's fall), held once SIN falls

    real vlpf_sampled = VREF_INT;

    // C2 is 0.25 pF plus the enabled 0.25, 0.5 and 1 pF banks, and 1/gain follows C2
    function automatic real cds_gain_of(input logic [2:0] banks);
        real inverse = 1.0 / cds_gain[3];
        for (int bank = 0; bank < 3; bank++)
            if (banks[bank]) inverse += 1.0 / cds_gain[2 - bank] - 1.0 / cds_gain[3 - bank];
        return 1.0 / inverse;
    endfunction

    // the reset level of the setting with as many C2 banks enabled
    function automatic real cds_reset_of(input logic [2:0] banks);
        return cds_reset_v[3 - (banks[0] + banks[1] + banks[2])];
    endfunction

    function automatic real cds_out(input real v);
        return cds_reset_of(cds_banks) - cds_gain_of(cds_banks) * (v - vlpf_sampled);
    endfunction

    // ramp: held at ramp_held_v, then VRAMP = ramp_start_v + slope (t - t_release) / 20 ns,
    // where the step from ramp_held_v down to ramp_start_v at the release is the pedestal

    real t_release = 0.0;

    function automatic real ramp_out(input real t);
        if (rrst_on) return ramp_held_v;
        return ramp_start_v + ramp_slope_v_per_count * (t - t_release) / COUNT_NS;
    endfunction

    // comparator: VCDS and VRAMP stored when AZ falls, then high once the ramp has risen by
    // cmp_offset_v + cmp_gain (VCDS stored - VCDS)

    function automatic logic decides(input real v_ramp, input real v_cds);
        return v_ramp - vramp_stored >= cmp_offset_v + cmp_gain * (vcds_stored - v_cds);
    endfunction

    // state advance

    // Every control edge advances the state to its own time before it acts, so a tick and an
    // edge at one time give the same result in either order.
    task automatic advance();
        real now = $realtime;
        real dt = now - t_last;
        if (!loaded || dt <= 0) return;
        vlpf = rst_on ? VREF_INT : lpf_step(vlpf, integrator_out(t_last + 0.5 * dt), dt);
        out = integrator_out(now);
        if (s1_on) vcds = cds_reset_of(cds_banks);
        else if (sin_on) vcds = cds_out(vlpf);
        vramp = ramp_out(now);
        t_last = now;
    endtask

    initial begin
        wait (loaded);
        forever #(STEP_NS) advance();
    end

    // control edges

    always @(rst) begin
        advance();
        if (known(rst, "RST")) begin
            rst_on = rst;
            q_from = 0.0;
            q_held = 0.0;
            q_feedthrough = 0.0;
            if (gate_on) t_gate_on = $realtime;
            out = integrator_out($realtime);
        end
    end

    always @(gate) begin
        advance();
        if (known(gate, "GATE") && gate !== gate_on) begin
            if (gate) begin
                q_from = q_held;
                t_gate_on = $realtime;
                if (!rst_on) q_feedthrough += gate_residual_pc();
            end else begin
                q_held = q_pixel($realtime);
                if (!rst_on) q_feedthrough += -gate_residual_pc() + ft_net_pc;
            end
            gate_on = gate;
            out = integrator_out($realtime);
        end
    end

    always @(can) begin
        advance();
        if (known(can, "CAN") && can !== can_on) begin
            if (!rst_on) q_feedthrough += can ? canceller_pc() : -canceller_pc();
            can_on = can;
            out = integrator_out($realtime);
        end
    end

    always @(s1) begin
        advance();
        if (known(s1, "S1")) begin
            if (!s1 && s1_on) vlpf_sampled = vlpf;
            s1_on = s1;
            if (s1_on && loaded) vcds = cds_reset_of(cds_banks);
        end
    end

    always @(sin) begin
        advance();
        if (known(sin, "SIN")) sin_on = sin;
    end

    always @(rrst) begin
        advance();
        if (known(rrst, "RRST")) begin
            if (!rrst && rrst_on) begin
                t_release = $realtime;
                strobes = 0;
            end
            rrst_on = rrst;
            vramp = ramp_out($realtime);
        end
    end

    always @(az) begin
        advance();
        if (known(az, "AZ")) begin
            if (!az && az_on) begin
                vcds_stored = vcds;
                vramp_stored = vramp;
            end
            az_on = az;
        end
    end

    always @(cfen) begin
        advance();
        if (known(cfen, "CFEN")) cf_banks = cfen;
    end

    always @(cdsen) begin
        advance();
        if (known(cdsen, "CDSEN")) cds_banks = cdsen;
    end

    always @(trimo) begin
        advance();
        if (known(trimo, "TRIMO")) trim_code = trimo;
    end

    always @(lpfo) begin
        advance();
        if (known(lpfo, "LPFO")) lpf_code = lpfo;
    end

    // strobed decision into the hold latch, shown cmp_delay_ns after the edge; CLR clears it

    logic held = 1'b0;

    initial comp = 1'b0;

    always @(strobe) begin
        if (known(strobe, "STROBE") && strobe) begin
            advance();
            strobes++;
            if (strobes == 1) vcds_first = vcds;
            if (!clr_on && decides(ramp_out($realtime), vcds)) held = 1'b1;
            comp <= #(cmp_delay_ns) held;
        end
    end

    always @(clr) begin
        if (known(clr, "CLR")) begin
            clr_on = clr;
            if (clr) begin
                held = 1'b0;
                comp <= #(cmp_delay_ns) 1'b0;
            end
        end
    end

endmodule

module bulroic_channel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] gain,
    input  logic [1:0] cdsg,
    input  logic [4:0] trim,
    input  logic [1:0] lpf,
    input  logic       cal,
    input  real        charge_pc,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ovr,
    output logic       unr
);

    logic       rst, s1, sin, can, rrst, az, clr, strobe, gate, comp;
    logic [2:0] cfen, cdsen;
    logic [4:0] trimo;
    logic [1:0] lpfo;
    real        out, vlpf, vcds, vramp;

    bulroic_ctrl control (
        .clk, .rst_n, .start, .comp, .gain, .cdsg, .trim, .lpf, .cal,
        .rst, .s1, .sin, .can, .rrst, .az, .clr, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .gate,
        .dout, .valid, .ovr, .unr
    );

    bulroic_analog analog (
        .rst, .s1, .sin, .rrst, .az, .clr, .gate, .can, .strobe,
        .cfen, .cdsen, .trimo, .lpfo, .charge_pc,
        .comp, .out, .vlpf, .vcds, .vramp
    );

endmodule

module bulroic_channel_run;

    localparam int LINE_LIMIT = 8192;
    localparam int GAP_COUNTS = 50;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] gain = 2'd0;
    logic [1:0] cdsg = 2'd0;
    logic [4:0] trim = 5'd0;
    logic [1:0] lpf = 2'd0;
    logic       cal = 1'b0;
    real        charge_pc = 0.0;
    logic [9:0] dout;
    logic       valid, ovr, unr;

    bulroic_channel channel (.clk, .rst_n, .start, .gain, .cdsg, .trim, .lpf, .cal, .charge_pc, .dout, .valid, .ovr, .unr);

    always #10 clk = !clk;

    initial begin
        string params_path, lines_path, text, rest;
        int file, found, line, number, counts;
        real charge;
        int line_gain, line_cdsg, line_trim, line_lpf, line_cal;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("lines=%s", lines_path)) $fatal(1, "no +lines=FILE");
        channel.analog.read_params(params_path);
        file = $fopen(lines_path, "r");
        if (file == 0) $fatal(1, "cannot open line file %s", lines_path);

        // reset by an edge, since an initial low would not reach the asynchronous reset
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (GAP_COUNTS) @(negedge clk);

        line = 0;
        number = 0;
        while ($fgets(text, file)) begin
            number++;
            found = $sscanf(text, "%f %d %d %d %d %d %s", charge, line_gain, line_cdsg, line_trim, line_lpf, line_cal, rest);
            if (found <= 0) continue;
            if (found != 6) $fatal(1, "%s:%0d is not a charge, gain, cdsg, trim, lpf and cal", lines_path, number);
            charge_pc = charge;
            gain = line_gain;
            cdsg = line_cdsg;
            trim = line_trim;
            lpf = line_lpf;
            cal = line_cal;

            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            counts = 0;
            while (valid !== 1'b1 && counts++ < LINE_LIMIT) @(negedge clk);
            if (valid !== 1'b1) $fatal(1, "line %0d: no VALID within %0d counts", line, LINE_LIMIT);
            @(negedge clk);
            $display("result %0d %b %b %b %b %.9f", line, dout, valid, ovr, unr, channel.analog.vcds_first);
            if (channel.analog.unknown_inputs != 0)
                $display("unknown control inputs %0d", channel.analog.unknown_inputs);

            counts = 0;
            while (channel.rst !== 1'b1 && counts++ < LINE_LIMIT) @(negedge clk);
            if (channel.rst !== 1'b1) $fatal(1, "line %0d: no line end within %0d counts", line, LINE_LIMIT);
            repeat (GAP_COUNTS) @(negedge clk);
            line++;
        end
        $fclose(file);
        $display("lines %0d", line);
        $finish;
    end

endmodule
