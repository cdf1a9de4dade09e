// Sequencer testbench
`timescale 1ns / 1ps

module lna_ctrl_tb;

    parameter int SETTLE   = 5;
    parameter int OFF_WAIT = 2;

    localparam logic [1:0] OFF = 2'b00, GAIN = 2'b01, BYPASS = 2'b10, OFF_ALT = 2'b11;
    localparam int NONE = -1;
    localparam int LONG = SETTLE + OFF_WAIT + 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] mode = OFF;
    logic       bias_off, byp_on, byp_iso, ready;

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
    int errors = 0;

    lna_ctrl #(.SETTLE(SETTLE), .OFF_WAIT(OFF_WAIT)) dut (
        .clk, .rst_n, .mode, .bias_off, .byp_on, .byp_iso, .ready
    );

    always #6.25 clk = ~clk;

    task automatic fail(string message);
        $display("FAIL at cycle %0d: %s", cycle, message);
        errors++;
    endtask

    function automatic logic [2:0] pattern(logic [1:0] code);
        case (code)
            GAIN:    return 3'b100;
            BYPASS:  return 3'b011;
            default: return 3'b101;
        endcase
    endfunction

    // Check the rule of the path after every edge
    always @(posedge clk) begin
        cycle++;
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
        #0.5 rst_n = 1'b0;
        #0.5 expect_reset_state("reset");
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

        $display("%0d checks, %0d failed", checks, errors);
        if (errors == 0)
            $display("PASS");
        else
            $display("%0d checks failed", errors);
        $finish;
    end

endmodule
