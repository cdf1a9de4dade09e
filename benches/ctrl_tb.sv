// Sequencer bench around the model
`timescale 1ns / 1ps

module ctrl_tb;

    parameter int  SETTLE   = 16;
    parameter int  OFF_WAIT = 3;
    parameter real PERIOD   = 12.5e-9;

    // Settle times that the sequencer covers
    // SETTLE was set at 1.25 times the slowest high-gain settling, so the
    // model gets SETTLE periods over 1.25. Bypass and off get their shortest
    // wait from the last pin change to ready over the same 1.25, and bypass
    // has ready one period after byp_on rises.
    parameter real HG_SETTLE  = SETTLE * PERIOD / 1.25;
    parameter real BP_SETTLE  = PERIOD / 1.25;
    // From bypass, ready rises 2 cycles after byp_on falls, so off may get less than OFF_WAIT
    parameter real OFF_SETTLE = (OFF_WAIT < 2 ? OFF_WAIT : 2) * PERIOD / 1.25;

    // Representative gains of the three modes
    // The noise is off so that every sample can be held to the formula.
    localparam real G_RE  = 7.0,      G_IM  = 0.0,     K3_RE  = 1.2,    K3_IM  = -0.3;
    localparam real GB_RE = 0.4877,   GB_IM = 0.2451,  K3B_RE = 0.0498, K3B_IM = -0.0183;
    localparam real GO_RE = -5.24e-3, GO_IM = 1.57e-3;
    localparam real TOLERANCE = 1.0e-9;

    localparam logic [1:0] OFF = 2'b00, GAIN = 2'b01, BYPASS = 2'b10, OFF_ALT = 2'b11;
    localparam int NONE = -1;
    localparam int LONG = SETTLE + OFF_WAIT + 6;
    localparam int SHOWN = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode = OFF;
    logic       bias_off, byp_on, byp_iso, ready;
    real        x_re = 0.0, x_im = 0.0, y_re, y_im;
    logic       valid;

    // Outputs as bits 0 to 3: bias_off, byp_on, byp_iso, ready
    logic [3:0] now, last = 4'b0101;
    string      names [4] = '{"bias_off", "byp_on", "byp_iso", "ready"};
    int         changes [4];
    int         changed_at [4];
    int         ready_rose_at;
    logic       ready_before;

    int cycle = 0;
    int request_cycle = 0;
    int checks = 0;
    int failures = 0;
    int gain_checks [3] = '{0, 0, 0};
    real sample_re, sample_im;

`ifdef NETLIST
    lna_ctrl dut (
        .clk, .rst_n, .mode, .bias_off, .byp_on, .byp_iso, .ready
    );
`else
    lna_ctrl #(.SETTLE(SETTLE), .OFF_WAIT(OFF_WAIT)) dut (
        .clk, .rst_n, .mode, .bias_off, .byp_on, .byp_iso, .ready
    );
`endif

    lna_model #(
        .FS(1.0 / PERIOD),
        .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM), .DENSITY(0.0),
        .GB_RE(GB_RE), .GB_IM(GB_IM), .K3B_RE(K3B_RE), .K3B_IM(K3B_IM), .DENSITY_B(0.0),
        .GO_RE(GO_RE), .GO_IM(GO_IM),
        .HG_SETTLE(HG_SETTLE), .BP_SETTLE(BP_SETTLE), .OFF_SETTLE(OFF_SETTLE)
    ) model (
        .clk, .rst_n, .bias_off, .byp_on, .x_re, .x_im, .y_re, .y_im, .valid
    );

    always #(PERIOD * 0.5e9) clk = ~clk;

    task automatic fail(string message);
        if (failures < SHOWN)
            $display("FAIL at cycle %0d: %s", cycle, message);
        failures++;
    endtask

    function automatic logic [2:0] pattern(logic [1:0] code);
        case (code)
            GAIN:    return 3'b100;
            BYPASS:  return 3'b011;
            default: return 3'b101;
        endcase
    endfunction

    // Turn a small phasor between edges
    // At 10 mV the cubic term is 1e-4 of the gain, and the check below
    // takes it into account anyway.
    always @(negedge clk) begin
        x_re = 0.01 * $cos(0.7 * cycle);
        x_im = 0.01 * $sin(0.7 * cycle);
    end

    // Hold the model's output to the requested mode's gain
    task automatic check_gain(logic [1:0] code);
        real g_re, g_im, k3_re, k3_im, power, c_re, c_im, e_re, e_im, error;
        int  index;
        case (code)
            GAIN:    begin g_re = G_RE;  g_im = G_IM;  k3_re = K3_RE;  k3_im = K3_IM;  index = 1; end
            BYPASS:  begin g_re = GB_RE; g_im = GB_IM; k3_re = K3B_RE; k3_im = K3B_IM; index = 2; end
            default: begin g_re = GO_RE; g_im = GO_IM; k3_re = 0.0;    k3_im = 0.0;    index = 0; end
        endcase
        power = sample_re * sample_re + sample_im * sample_im;
        c_re  = sample_re * (1.0 - k3_re * power) + sample_im * k3_im * power;
        c_im  = sample_im * (1.0 - k3_re * power) - sample_re * k3_im * power;
        e_re  = g_re * c_re - g_im * c_im;
        e_im  = g_re * c_im + g_im * c_re;
        error = $sqrt((y_re - e_re) ** 2 + (y_im - e_im) ** 2);
        checks++;
        gain_checks[index]++;
        if (valid !== 1'b1 || !(error <= TOLERANCE * $sqrt(e_re * e_re + e_im * e_im)))
            fail($sformatf("ready in mode %b with y = %g%+gj, expected %g%+gj", code, y_re, y_im, e_re, e_im));
    endtask

    // Check the rule of the path and the gain after every edge
    always @(posedge clk) begin
        cycle++;
        sample_re = x_re;
        sample_im = x_im;
        #1;
        now = {ready, byp_iso, byp_on, bias_off};
        checks++;
        if ($isunknown(now))
            fail($sformatf("an output is unknown (%b)", now));
        else if (!bias_off && (byp_on || !byp_iso))
            fail($sformatf("path closed around the biased amplifier (byp_on %b, byp_iso %b)",
                           byp_on, byp_iso));
        else if (ready && now[2:0] != pattern(mode))
            fail($sformatf("ready with the outputs at %b in mode %b", now[2:0], mode));
        else if (ready)
            check_gain(mode);
        for (int index = 0; index < 4; index++)
            if (now[index] !== last[index]) begin
                changes[index]++;
                if (changed_at[index] == NONE)
                    changed_at[index] = cycle - request_cycle;
            end
        if (ready && !last[3] && ready_rose_at == NONE)
            ready_rose_at = cycle - request_cycle;
        last = now;
    end

    // Mark the next edge as the one that takes the mode
    task automatic start_count();
        request_cycle = cycle + 1;
        ready_before = ready;
        ready_rose_at = NONE;
        for (int index = 0; index < 4; index++) begin
            changes[index] = 0;
            changed_at[index] = NONE;
        end
    endtask

    task automatic request(logic [1:0] code);
        @(negedge clk);
        mode = code;
        start_count();
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // Compare each change with its expected cycle after the request
    // NONE means no change so far. ready must also fall on the request edge.
    task automatic expect_steps(string name, int bias_at, int on_at, int iso_at, int ready_at);
        int expected [3];
        int ready_changes;
        expected = '{bias_at, on_at, iso_at};
        for (int index = 0; index < 3; index++) begin
            checks++;
            if (expected[index] == NONE && changes[index] != 0)
                fail($sformatf("%s: %s changed at cycle %0d, expected no change",
                               name, names[index], changed_at[index]));
            else if (expected[index] != NONE && (changes[index] != 1 || changed_at[index] != expected[index]))
                fail($sformatf("%s: %s changed %0d times, first at cycle %0d, expected once at %0d",
                               name, names[index], changes[index], changed_at[index], expected[index]));
        end
        checks++;
        if (ready_before && changed_at[3] != 0)
            fail($sformatf("%s: ready did not fall on the edge that took the request", name));
        ready_changes = (ready_before ? 1 : 0) + (ready_at == NONE ? 0 : 1);
        checks++;
        if (ready_rose_at != ready_at || changes[3] != ready_changes)
            fail($sformatf("%s: ready rose at cycle %0d and changed %0d times, expected at %0d",
                           name, ready_rose_at, changes[3], ready_at));
    endtask

    task automatic expect_quiet(string name);
        for (int index = 0; index < 4; index++) begin
            checks++;
            if (changes[index] != 0)
                fail($sformatf("%s: %s changed", name, names[index]));
        end
    endtask

    task automatic expect_reset_state(string name);
        checks++;
        if ({ready, byp_iso, byp_on, bias_off} !== 4'b0101)
            fail($sformatf("%s: outputs %b, not off", name, {ready, byp_iso, byp_on, bias_off}));
    endtask

    initial begin
        $display("checking reset with SETTLE %0d and OFF_WAIT %0d", SETTLE, OFF_WAIT);
        $display("model settling: high gain %0.1f ns, bypass %0.1f ns, off %0.1f ns",
                 HG_SETTLE * 1e9, BP_SETTLE * 1e9, OFF_SETTLE * 1e9);
        // Assert the reset within time zero
        // The model reports an unknown pin from then on, and at a later
        // first assertion the cells' flops leave bias_off unknown for a
        // delta after byp_on is known. The #0 still lets every flop see
        // the falling edge.
        #0 rst_n = 1'b0;
        #1 expect_reset_state("reset");
        wait_cycles(3);
        expect_reset_state("reset held");
        @(negedge clk);
        rst_n = 1'b1;
        start_count();
        wait_cycles(LONG);
        expect_steps("reset release", NONE, NONE, NONE, OFF_WAIT + 2);

        $display("checking full sequences");
        request(GAIN);
        wait_cycles(LONG);
        expect_steps("off to high gain", 0, NONE, NONE, SETTLE);
        request(BYPASS);
        wait_cycles(LONG);
        expect_steps("high gain to bypass", 0, OFF_WAIT + 1, OFF_WAIT, OFF_WAIT + 2);
        request(GAIN);
        wait_cycles(LONG);
        expect_steps("bypass to high gain", 2, 0, 1, SETTLE + 2);
        request(OFF_ALT);
        wait_cycles(LONG);
        expect_steps("high gain to off by 11", 0, NONE, NONE, OFF_WAIT);
        request(OFF);
        wait_cycles(LONG);
        expect_quiet("11 to 00");
        request(BYPASS);
        wait_cycles(LONG);
        expect_steps("off to bypass", NONE, 1, 0, 2);
        request(OFF);
        wait_cycles(LONG);
        expect_steps("bypass to off", NONE, 0, 1, 2);
        request(OFF_ALT);
        wait_cycles(LONG);
        expect_quiet("00 to 11");
        request(GAIN);
        wait_cycles(LONG);
        expect_steps("11 to high gain", 0, NONE, NONE, SETTLE);
        request(OFF_ALT);
        wait_cycles(LONG);
        request(BYPASS);
        wait_cycles(LONG);
        expect_steps("11 to bypass", NONE, 1, 0, 2);
        request(OFF_ALT);
        wait_cycles(LONG);
        expect_steps("bypass to off by 11", NONE, 0, 1, 2);

        $display("checking requests during waits");
        request(GAIN);
        wait_cycles(2);
        expect_steps("high gain before its settle wait ends", 0, NONE, NONE, NONE);
        request(BYPASS);
        wait_cycles(LONG);
        expect_steps("bypass during the settle wait", 0, OFF_WAIT + 1, OFF_WAIT, OFF_WAIT + 2);

        request(GAIN);
        wait_cycles(1);
        expect_steps("high gain before byp_iso rises", NONE, 0, NONE, NONE);
        request(BYPASS);
        wait_cycles(LONG);
        expect_steps("bypass while byp_iso is low", NONE, 0, NONE, 1);

        request(GAIN);
        wait_cycles(LONG);
        request(BYPASS);
        wait_cycles(1);
        expect_steps("bypass before its off wait ends", 0, NONE, NONE, NONE);
        request(GAIN);
        wait_cycles(LONG);
        expect_steps("high gain during the off wait", 0, NONE, NONE, SETTLE);

        request(BYPASS);
        wait_cycles(1);
        request(OFF_ALT);
        wait_cycles(LONG);
        expect_steps("off during the off wait", NONE, NONE, NONE, OFF_WAIT > 2 ? OFF_WAIT - 1 : 1);

        request(BYPASS);
        wait_cycles(LONG);
        request(OFF);
        wait_cycles(1);
        expect_steps("off before byp_iso rises", NONE, 0, NONE, NONE);
        request(GAIN);
        wait_cycles(LONG);
        expect_steps("high gain while byp_iso is low", 1, NONE, 0, SETTLE + 1);

        request(BYPASS);
        wait_cycles(LONG);
        request(GAIN);
        wait_cycles(SETTLE + 1);
        request(OFF_ALT);
        wait_cycles(1);
        request(GAIN);
        wait_cycles(1);
        request(OFF_ALT);
        wait_cycles(LONG);
        expect_steps("off by 11 during the settle wait", 0, NONE, NONE, OFF_WAIT);

        $display("checking reset during high gain and release into bypass");
        request(GAIN);
        wait_cycles(LONG);
        @(negedge clk);
        #3 rst_n = 1'b0;
        mode = BYPASS;
        #1 expect_reset_state("asynchronous reset");
        wait_cycles(3);
        expect_reset_state("reset held");
        @(negedge clk);
        rst_n = 1'b1;
        start_count();
        wait_cycles(LONG);
        expect_steps("release into bypass", NONE, OFF_WAIT + 3, OFF_WAIT + 2, OFF_WAIT + 4);

        // Refuse a bench that never held a mode's gain
        for (int index = 0; index < 3; index++) begin
            checks++;
            if (gain_checks[index] == 0)
                fail($sformatf("no gain check in %s", index == 0 ? "off" : index == 1 ? "high gain" : "bypass"));
        end

        $display("gain checks: %0d in off, %0d in high gain, %0d in bypass",
                 gain_checks[0], gain_checks[1], gain_checks[2]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
