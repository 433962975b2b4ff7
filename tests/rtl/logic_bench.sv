`timescale 1ns / 1ps

module logic_bench;

    // design point
    localparam real VREF_INT = 0.7;
    localparam real COUNT_NS = 20.0;
    localparam real CHARGE_GAIN_AT_HALF_PF = 2.0;
    localparam real VREF_CDS = 2.2;
    localparam real RAMP_HELD_V = 0.65;
    localparam real PEDESTAL_V = 0.05;
    localparam real SLOPE_V = 1.5625e-3;
    localparam real CMP_OFFSET_V = 0.0;
    localparam real CMP_GAIN = 1.0;
    localparam real CMP_DELAY_NS = 10.0;
    localparam real TFT_TAU_US = 2.8;
    localparam real LPF_TAU_US_0 = 0.8;
    localparam real LPF_TAU_US_1 = 1.3;
    localparam real LPF_TAU_US_2 = 2.8;
    localparam real LPF_TAU_US_3 = 3.3;
    localparam real VPOS = 1.7;
    localparam real VCAL = 0.5;
    localparam real CAN_BASE_FF = 83.0;
    localparam real CAN_UNIT_FF = 16.1;
    // 0.4 pC from the TFT less the canceller's 0.1 pC base, and a net residue that keeps the
    // dark line off a code boundary
    localparam real FT_ON_FC = -300.0;
    localparam real FT_STEP_FC = 19.3;
    localparam real FT_NET_FC = 4.0;

    // a code next to a code boundary may read either side of it
    localparam real BOUNDARY_CODES = 0.25;
    localparam real OUT_TOLERANCE_V = 1e-3;
    localparam int  PROBE_COUNTS = 200;
    localparam int  GAP_COUNTS = 50;

    localparam int NONE = 0;
    localparam int START_INSIDE = 1;
    localparam int RESET_CLOCK_LOW = 2;
    localparam int RESET_CLOCK_HIGH = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] gain = 2'd0;
    logic [1:0] cdsg = 2'd0;
    logic [4:0] trim = 5'd16;
    logic [1:0] lpf = 2'd0;
    logic       cal = 1'b0;
    real        charge_pc = 0.0;
    logic [9:0] dout;
    logic       valid, ovr, unr;

    bulroic_channel channel (.clk, .rst_n, .start, .gain, .cdsg, .trim, .lpf, .cal, .charge_pc, .dout, .valid, .ovr, .unr);

    always #10 clk = !clk;

    int failures = 0;
    int checks = 0;
    int strobe_edges = 0;
    int trim_codes [9] = '{0, 1, 2, 4, 8, 16, 31, 10, 21};

    always @(posedge channel.strobe) strobe_edges++;

    int rst_end, az_end, s1_end, gate_end;
    int sin_ends [4];
    int line_ends [4];

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int from_gray(input logic [9:0] g);
        logic [9:0] b;
        b[9] = g[9];
        for (int i = 8; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
        return b;
    endfunction

    // the model's equations, closed form

    // CF of 0.5, 1, 2 and 4 pF, and C1/C2 of 1, 2, 4 and 8
    function automatic real charge_gain(input int g);
        return CHARGE_GAIN_AT_HALF_PF * 0.5 / (0.5 * 2.0 ** g);
    endfunction

    function automatic real cds_gain(input int c);
        return 2.0 ** c;
    endfunction

    function automatic real residual_pc(input int t);
        return 1e-3 * (FT_ON_FC + t * FT_STEP_FC);
    endfunction

    // the canceller's charge on a calibration line, C(TRIM) (VPOS - VCAL)
    function automatic real lpf_tau_us(input int l);
        return l == 0 ? LPF_TAU_US_0 : l == 1 ? LPF_TAU_US_1 : l == 2 ? LPF_TAU_US_2 : LPF_TAU_US_3;
    endfunction

    function automatic real calibration_pc(input int t);
        return 1e-3 * (CAN_BASE_FF + t * CAN_UNIT_FF) * (VPOS - VCAL);
    endfunction

    function automatic real out_in_gate(input real q, input int g, input int t, input real since_ns, input bit calibration);
        if (calibration) return VREF_INT + charge_gain(g) * calibration_pc(t);
        return VREF_INT + charge_gain(g) * (residual_pc(t) + q * (1.0 - $exp(-since_ns / (1e3 * TFT_TAU_US))));
    endfunction

    // a one-pole LPF's response to 1 - exp(-t / tau_pixel), the double pole where the two are equal
    function automatic real pixel_through_lpf(input real t_ns, input real tau_pixel, input real tau_lpf);
        if ($abs(tau_pixel - tau_lpf) < 1e-6 * tau_pixel)
            return 1.0 - (1.0 + t_ns / tau_lpf) * $exp(-t_ns / tau_lpf);
        return 1.0 - (tau_pixel * $exp(-t_ns / tau_pixel) - tau_lpf * $exp(-t_ns / tau_lpf)) / (tau_pixel - tau_lpf);
    endfunction

    // VLPF settle_ns after the gate's end. A signal line sees the residual's step and OUT's
    // exponential rise in the gate, then its settling after the gate; a calibration line sees
    // one step at S1_END, and its time counts from there.
    function automatic real vlpf_at(input real q, input int g, input int t, input int l, input bit calibration,
                                    input real settle_ns);
        real tau_pixel = 1e3 * TFT_TAU_US;
        real tau_lpf = 1e3 * lpf_tau_us(l);
        real gate_ns = (gate_end - s1_end) * COUNT_NS;
        real at_gate_off, after;
        if (calibration)
            return VREF_INT + charge_gain(g) * calibration_pc(t) * (1.0 - $exp(-settle_ns / tau_lpf));
        at_gate_off = VREF_INT + charge_gain(g) * (residual_pc(t) * (1.0 - $exp(-gate_ns / tau_lpf))
                                                   + q * pixel_through_lpf(gate_ns, tau_pixel, tau_lpf));
        after = VREF_INT + charge_gain(g) * (q * (1.0 - $exp(-gate_ns / tau_pixel)) + 1e-3 * FT_NET_FC);
        return after + (at_gate_off - after) * $exp(-settle_ns / tau_lpf);
    endfunction

    // VLPF when SIN falls
    function automatic real held_vlpf(input real q, input int g, input int t, input int l, input bit calibration);
        return vlpf_at(q, g, t, l, calibration, (sin_ends[l] - (calibration ? s1_end : gate_end)) * COUNT_NS);
    endfunction

    // position on the ramp in codes; the code is its integer part
    function automatic real ramp_position(input real q, input int g, input int c, input int t,
                                          input int l = 0, input bit calibration = 1'b0);
        real vcds = VREF_CDS - cds_gain(c) * (held_vlpf(q, g, t, l, calibration) - VREF_INT);
        return (PEDESTAL_V + CMP_OFFSET_V + CMP_GAIN * (VREF_CDS - vcds)) / SLOPE_V;
    endfunction

    // the integer part of the position, 0 below 1 and 1023 from 1023 on
    function automatic int code_at(input real position);
        if (position < 1.0) return 0;
        if (position >= 1023.0) return 1023;
        return $rtoi($floor(position));
    endfunction

    function automatic bit code_fits(input int code, input real position);
        return code >= code_at(position - BOUNDARY_CODES) && code <= code_at(position + BOUNDARY_CODES);
    endfunction

    function automatic bit flag_fits(input logic flag, input real position, input real limit, input bit below);
        if (position > limit - BOUNDARY_CODES && position < limit + BOUNDARY_CODES) return 1'b1;
        return flag === (below ? position < limit : position >= limit);
    endfunction

    function automatic logic [2:0] cfen_of(input int g);
        return g == 0 ? 3'b000 : g == 1 ? 3'b001 : g == 2 ? 3'b011 : 3'b111;
    endfunction

    function automatic logic [2:0] cdsen_of(input int c);
        return c == 0 ? 3'b111 : c == 1 ? 3'b011 : c == 2 ? 3'b001 : 3'b000;
    endfunction

    function automatic bit all_idle();
        return channel.rst === 1'b1 && channel.s1 === 1'b1 && channel.sin === 1'b1 && channel.rrst === 1'b1
            && channel.az === 1'b1 && channel.gate === 1'b0 && channel.can === 1'b0;
    endfunction

    // an unknown bit makes the reduction unknown; Icarus misread $isunknown over these 33 bits
    function automatic bit outputs_known();
        return (^{channel.rst, channel.s1, channel.sin, channel.can, channel.rrst, channel.az, channel.clr, channel.strobe,
                  channel.gate, channel.cfen, channel.cdsen, channel.trimo, channel.lpfo, dout, valid, ovr, unr}) !== 1'bx;
    endfunction

    task automatic after_reset(input string name);
        check(all_idle() && channel.strobe === 1'b0, $sformatf("%s: phases idle after reset", name));
        check(valid === 1'b0 && ovr === 1'b0 && unr === 1'b0 && dout === 10'd0,
              $sformatf("%s: VALID %b OVR %b UNR %b DOUT %b after reset", name, valid, ovr, unr, dout));
        check(channel.cfen === 3'b000 && channel.cdsen === 3'b111 && channel.trimo === 5'd0 && channel.lpfo === 2'd0,
              $sformatf("%s: configuration %b %b %b %b after reset", name, channel.cfen, channel.cdsen, channel.trimo,
                        channel.lpfo));
    endtask

    // One line from START, with the sequencer's outputs checked at every count. A disturbance
    // is a START pulse and changed pins inside the line, or a reset at disturb_at counts. l is
    // the LPF code, and a calibration line keeps the gate low and CAN high to the line's end.
    task automatic line(input string name, input real q, input int g, input int c, input int t,
                        input int disturb = NONE, input int disturb_at = 0, input int l = 0, input bit calibration = 1'b0);
        int k, k_valid, strobes_seen, strobe_edges_before, phase_errors, strobe_errors, unknown_counts;
        int code, valid_errors, clear_errors;
        int sin_end, line_end, can_end;
        bit comp_at_start, captured, aborted;
        real position, out_probe, vlpf_probe, vlpf_expected, vcds_first;

        sin_end = sin_ends[l];
        line_end = line_ends[l];
        can_end = calibration ? line_end + 1 : gate_end;
        charge_pc = q;
        gain = g;
        cdsg = c;
        trim = t;
        lpf = l;
        cal = calibration;
        position = ramp_position(q, g, c, t, l, calibration);
        comp_at_start = channel.comp;
        strobe_edges_before = strobe_edges;
        k_valid = -1;
        strobes_seen = 0;
        phase_errors = 0;
        strobe_errors = 0;
        unknown_counts = 0;
        valid_errors = 0;
        clear_errors = 0;
        captured = 1'b0;
        aborted = 1'b0;

        @(negedge clk) start = 1'b1;
        for (k = 0; k <= line_end + 2 && !aborted; k++) begin
            @(posedge clk);
            #1;
            if (channel.strobe === 1'b1) begin
                strobes_seen++;
                if (k <= sin_end || k > line_end || captured) strobe_errors++;
            end

            @(negedge clk);
            if (k == 0) start = 1'b0;
            if (!outputs_known()) unknown_counts++;
            if (channel.rst !== (k < rst_end || k > line_end) || channel.s1 !== (k < s1_end || k > line_end)
                || channel.gate !== (!calibration && k >= s1_end && k < gate_end) || channel.can !== (k >= s1_end && k < can_end)
                || channel.sin !== (k < sin_end || k > line_end) || channel.rrst !== (k < sin_end || k > line_end)
                || channel.az !== (k < az_end || k > line_end))
                phase_errors++;
            // the hold latch is cleared until the ramp's release and again from the capture
            if (channel.clr !== (k < sin_end || k > line_end || valid === 1'b1)) clear_errors++;
            if (k == 0) check(valid === 1'b0 && ovr === 1'b0 && unr === 1'b0,
                              $sformatf("%s: VALID and flags cleared at START", name));
            if (k == 1) check(channel.cfen === cfen_of(g) && channel.cdsen === cdsen_of(c) && channel.trimo === t
                              && channel.lpfo === l,
                              $sformatf("%s: CFEN %b CDSEN %b TRIMO %0d LPFO %0d for GAIN %0d CDSG %0d TRIM %0d LPF %0d",
                                        name, channel.cfen, channel.cdsen, channel.trimo, channel.lpfo, g, c, t, l));
            if (k == s1_end + PROBE_COUNTS) begin
                #2 out_probe = channel.out;
                check(out_probe > out_in_gate(q, g, t, PROBE_COUNTS * COUNT_NS + 10.0, calibration) - OUT_TOLERANCE_V
                      && out_probe < out_in_gate(q, g, t, PROBE_COUNTS * COUNT_NS + 10.0, calibration) + OUT_TOLERANCE_V,
                      $sformatf("%s: OUT %.4f V in the gate, expected %.4f V", name, out_probe,
                                out_in_gate(q, g, t, PROBE_COUNTS * COUNT_NS + 10.0, calibration)));
            end
            // VLPF on its way to the held level, which tells the LPF codes apart
            if (k == (calibration ? s1_end : gate_end) + PROBE_COUNTS) begin
                #2 vlpf_probe = channel.vlpf;
                vlpf_expected = vlpf_at(q, g, t, l, calibration, PROBE_COUNTS * COUNT_NS + 10.0);
                check(vlpf_probe > vlpf_expected - OUT_TOLERANCE_V && vlpf_probe < vlpf_expected + OUT_TOLERANCE_V,
                      $sformatf("%s: VLPF %.4f V settling, expected %.4f V", name, vlpf_probe, vlpf_expected));
            end
            if (valid === 1'b1 && !captured) begin
                captured = 1'b1;
                k_valid = k;
                code = from_gray(dout);
                vcds_first = channel.analog.vcds_first;
            end
            if (!captured && k > 0 && valid !== 1'b0) valid_errors++;
            if (captured && (valid !== 1'b1 || from_gray(dout) != code)) valid_errors++;

            if (disturb == START_INSIDE && (k == disturb_at || k == sin_end + 50)) begin
                start = 1'b1;
                gain = g ^ 2'd1;
                cdsg = c ^ 2'd2;
                trim = t ^ 5'd9;
                lpf = l ^ 2'd3;
                cal = !calibration;
            end
            if (disturb == START_INSIDE && (k == disturb_at + 1 || k == sin_end + 51)) start = 1'b0;
            if (disturb == START_INSIDE && k == disturb_at + 2)
                check(channel.cfen === cfen_of(g) && channel.cdsen === cdsen_of(c) && channel.trimo === t
                      && channel.lpfo === l, $sformatf("%s: configuration kept when the pins change inside the line", name));

            if (disturb == RESET_CLOCK_LOW && k == disturb_at) begin
                #3 rst_n = 1'b0;
                #1 after_reset(name);
                #2 rst_n = 1'b1;
                aborted = 1'b1;
            end
            if (disturb == RESET_CLOCK_HIGH && k == disturb_at) begin
                @(posedge clk);
                #3 rst_n = 1'b0;
                #1 check(all_idle() && valid === 1'b0 && ovr === 1'b0 && unr === 1'b0,
                         $sformatf("%s: phases and flags idle after a reset with the clock high", name));
                @(negedge clk);
                #1 after_reset(name);
                #2 rst_n = 1'b1;
                aborted = 1'b1;
            end
        end

        if (aborted) begin
            // no line may start by itself after the reset
            repeat (GAP_COUNTS) begin
                @(negedge clk);
                if (!all_idle() || channel.strobe !== 1'b0 || valid !== 1'b0) phase_errors++;
            end
            check(phase_errors == 0, $sformatf("%s: idle for %0d counts after the reset", name, GAP_COUNTS));
            check(unknown_counts == 0, $sformatf("%s: outputs known", name));
            return;
        end

        check(phase_errors == 0, $sformatf("%s: RST, AZ, S1, GATE, CAN, SIN and RRST at the ctrl's counts (%0d counts off)",
                                          name, phase_errors));
        check(clear_errors == 0, $sformatf("%s: CLR high outside the strobes, low from the release to the capture (%0d counts off)",
                                          name, clear_errors));
        check(unknown_counts == 0, $sformatf("%s: outputs known at every count (%0d counts unknown)", name, unknown_counts));
        check(captured && k_valid > sin_end && k_valid <= line_end,
              $sformatf("%s: VALID during the conversion (count %0d)", name, k_valid));
        check(valid_errors == 0, $sformatf("%s: VALID low from START to the capture, then high with DOUT held", name));
        check(strobe_errors == 0 && strobes_seen == k_valid - sin_end && strobe_edges - strobe_edges_before == strobes_seen,
              $sformatf("%s: %0d strobes (%0d edges) from the ramp's release to the capture at count %0d, %0d outside",
                        name, strobes_seen, strobe_edges - strobe_edges_before, k_valid, strobe_errors));
        if (captured) begin
            check(code_fits(code, position) && flag_fits(ovr, position, 1024.0, 1'b0) && flag_fits(unr, position, 1.0, 1'b1),
                  $sformatf("%s: code %0d OVR %b UNR %b, expected %.2f on the ramp (COMP %b at START)",
                            name, code, ovr, unr, position, comp_at_start));
            $display("line %-24s q %7.4f pC  gain %0d cdsg %0d trim %2d lpf %0d cal %0d  code %4d ovr %b unr %b  expected %8.2f  vcds %.4f",
                     name, q, g, c, t, l, calibration, code, ovr, unr, position, vcds_first);
        end
        check(channel.analog.unknown_inputs == 0, $sformatf("%s: the analog saw no unknown control input", name));

        valid_errors = 0;
        repeat (GAP_COUNTS) begin
            @(negedge clk);
            if (valid !== 1'b1 || from_gray(dout) != code || !all_idle() || channel.strobe !== 1'b0) valid_errors++;
            if (channel.clr !== 1'b1 || channel.comp !== 1'b0) clear_errors++;
        end
        if (captured) check(clear_errors == 0, $sformatf("%s: CLR high and COMP cleared after the capture", name));
        if (captured) check(valid_errors == 0, $sformatf("%s: idle with VALID and DOUT held until the next START", name));
    endtask

    task automatic set_design_point();
        for (int g = 0; g < 4; g++) begin
            channel.analog.set_param($sformatf("int_gain_v_per_pc_%0d", g), charge_gain(g));
            channel.analog.set_param($sformatf("cds_gain_%0d", g), cds_gain(g));
            channel.analog.set_param($sformatf("cds_reset_v_%0d", g), VREF_CDS);
        end
        channel.analog.set_param("tft_tau_us", TFT_TAU_US);
        channel.analog.set_param("ft_on_fc", FT_ON_FC);
        channel.analog.set_param("ft_step_fc", FT_STEP_FC);
        channel.analog.set_param("ft_net_fc", FT_NET_FC);
        for (int l = 0; l < 4; l++) channel.analog.set_param($sformatf("lpf_tau_us_%0d", l), lpf_tau_us(l));
        channel.analog.set_param("can_base_ff", CAN_BASE_FF);
        channel.analog.set_param("can_unit_ff", CAN_UNIT_FF);
        channel.analog.set_param("ramp_held_v", RAMP_HELD_V);
        channel.analog.set_param("ramp_start_v", RAMP_HELD_V - PEDESTAL_V);
        channel.analog.set_param("ramp_slope_v_per_count", SLOPE_V);
        channel.analog.set_param("cmp_offset_v", CMP_OFFSET_V);
        channel.analog.set_param("cmp_gain", CMP_GAIN);
        channel.analog.set_param("cmp_delay_ns", CMP_DELAY_NS);
        channel.analog.use_params();
    endtask

    initial begin
        rst_end = channel.control.RST_END;
        az_end = channel.control.AZ_END;
        s1_end = channel.control.S1_END;
        gate_end = channel.control.GATE_END;
        sin_ends = '{channel.control.SIN_END, channel.control.SIN_END_1, channel.control.SIN_END_2, channel.control.SIN_END_3};
        foreach (sin_ends[l]) line_ends[l] = sin_ends[l] + channel.control.LINE_END - channel.control.SIN_END;
        set_design_point();

        // reset by an edge, since an initial low would not reach the asynchronous reset
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        after_reset("power-on");
        rst_n = 1'b1;
        repeat (GAP_COUNTS) @(negedge clk);

        // main function at CF 0.5 pF, x1, trim 16
        line("dark", 0.0, 0, 0, 16);
        line("0.08 pC", 0.08, 0, 0, 16);
        line("0.4 pC", 0.4, 0, 0, 16);
        line("0.7 pC", 0.7, 0, 0, 16);
        line("dark after 0.7 pC", 0.0, 0, 0, 16);

        // range ends, with COMP high or low from the line before
        line("0.78 pC", 0.78, 0, 0, 16);
        check(channel.comp === 1'b0, "COMP low after an over-range line");
        line("0.8 pC after OVR", 0.8, 0, 0, 16);
        line("code 1022", (1022.5 - ramp_position(0.0, 0, 0, 16)) / (ramp_position(0.1, 0, 0, 16) - ramp_position(0.0, 0, 0, 16)) * 0.1, 0, 0, 16);
        check(channel.comp === 1'b0, "COMP cleared after a tripped line");
        line("code 1 after a trip", (1.5 - ramp_position(0.0, 0, 0, 16)) / (ramp_position(0.1, 0, 0, 16) - ramp_position(0.0, 0, 0, 16)) * 0.1, 0, 0, 16);
        line("-30 fC", -0.03, 0, 0, 16);
        line("-30 fC after UNR", -0.03, 0, 0, 16);
        line("0.78 pC after UNR", 0.78, 0, 0, 16);
        line("-30 fC after OVR", -0.03, 0, 0, 16);

        // every gain, CDS gain and trim bit
        for (int g = 0; g < 4; g++) line($sformatf("gain %0d", g), 0.2, g, 0, 16);
        for (int c = 0; c < 4; c++) line($sformatf("cdsg %0d", c), 0.05, 0, c, 16);
        line("gain 3, x8", 0.3, 3, 3, 16);
        foreach (trim_codes[i]) line($sformatf("trim %0d", trim_codes[i]), 0.08, 0, 0, trim_codes[i]);
        line("trim 31, dark", 0.0, 0, 0, 31);
        line("trim 0, dark", 0.0, 0, 0, 0);

        // START and pin changes inside a line are ignored
        line("START in the gate", 0.08, 1, 1, 10, START_INSIDE, 800);
        check(channel.rst === 1'b1 && channel.s1 === 1'b1, "no line after the ignored STARTs");
        line("after the ignored STARTs", 0.08, 1, 1, 10);

        // asynchronous reset inside a line, then a clean line
        line("reset in the gate", 0.4, 2, 1, 7, RESET_CLOCK_LOW, 900);
        line("after the reset in the gate", 0.4, 2, 1, 7);
        line("reset in the conversion", 0.4, 0, 0, 16, RESET_CLOCK_HIGH, sin_ends[0] + 300);
        line("after the reset in the conversion", 0.4, 0, 0, 16);
        line("reset at the capture", 0.08, 0, 0, 16, RESET_CLOCK_LOW, sin_ends[0] + 4 + code_at(ramp_position(0.08, 0, 0, 16)));
        line("after the reset at the capture", 0.08, 0, 0, 16);

        // every LPF code: its S2, its line length and the model's settling
        for (int l = 1; l < 4; l++) begin
            line($sformatf("lpf %0d, dark", l), 0.0, 0, 0, 16, NONE, 0, l);
            line($sformatf("lpf %0d, 0.08 pC", l), 0.08, 0, 0, 16, NONE, 0, l);
            line($sformatf("lpf %0d, 0.7 pC", l), 0.7, 0, 0, 16, NONE, 0, l);
        end
        line("lpf 3, 0.78 pC", 0.78, 0, 0, 16, NONE, 0, 3);
        line("lpf 3, -30 fC", -0.03, 0, 0, 16, NONE, 0, 3);
        line("lpf 2, gain 3, x8", 0.3, 3, 3, 16, NONE, 0, 2);
        line("lpf 0 after lpf 2", 0.08, 0, 0, 16);
        line("START in an lpf 3 line", 0.08, 1, 1, 10, START_INSIDE, 2000, 3);
        line("reset in an lpf 3 conversion", 0.4, 0, 0, 16, RESET_CLOCK_LOW, sin_ends[3] + 300, 3);
        line("after the reset in lpf 3", 0.4, 0, 0, 16, NONE, 0, 3);

        // calibration lines: no gate, the canceller's charge alone, pixel charge left on the panel
        foreach (trim_codes[i]) line($sformatf("cal, trim %0d", trim_codes[i]), 0.0, 0, 0, trim_codes[i], NONE, 0, 0, 1'b1);
        line("cal, trim 16, pixel charge", 0.4, 0, 0, 16, NONE, 0, 0, 1'b1);
        line("cal, trim 31, gain 1, x2", 0.0, 1, 1, 31, NONE, 0, 0, 1'b1);
        for (int l = 1; l < 4; l++) line($sformatf("cal, trim 20, lpf %0d", l), 0.0, 0, 0, 20, NONE, 0, l, 1'b1);
        line("signal after cal", 0.08, 0, 0, 16);
        line("START in a cal line", 0.0, 0, 0, 12, START_INSIDE, 800, 0, 1'b1);
        line("reset in a cal line", 0.0, 0, 0, 24, RESET_CLOCK_HIGH, 1200, 1, 1'b1);
        line("cal after the reset", 0.0, 0, 0, 24, NONE, 0, 1, 1'b1);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    initial begin
        #100ms;
        failures++;
        $display("FAIL the bench did not finish in 100 ms");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
