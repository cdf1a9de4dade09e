// LNA model testbench
`timescale 1ps / 1fs

module lna_model_tb;

    localparam real    FS      = 160.0e6;
    localparam real    PERIOD  = 1.0e12 / FS;
    localparam real    G_RE    = 6.1;
    localparam real    G_IM    = -3.2;
    localparam real    K3_RE   = 24.0;
    localparam real    K3_IM   = -5.0;
    localparam real    DENSITY = 4.0e-18;
    localparam integer SAMPLES = 20000;

    // Bypass, off and settle times of the stepped and noisy models
    localparam real    GB_RE      = 0.45;
    localparam real    GB_IM      = 0.22;
    localparam real    K3B_RE     = 0.9;
    localparam real    K3B_IM     = -0.3;
    localparam real    DENSITY_B  = 1.5e-17;
    localparam real    GO_RE      = -4.0e-3;
    localparam real    GO_IM      = 1.5e-3;
    localparam real    HG_SETTLE  = 100.0e-9;
    localparam real    BP_SETTLE  = 20.0e-9;
    localparam real    OFF_SETTLE = 40.0e-9;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  x_re = 0.0, x_im = 0.0;
    real  clean_re, clean_im, noisy_re, noisy_im;
    real  stepped_re, stepped_im;
    logic clean_valid, noisy_valid, stepped_valid;
    integer errors = 0;

    // Pins of each model
    // The clean model stays in high gain. The stepped model starts in bypass
    // from a declaration, which raises no event at time zero.
    logic high_gain_bias_off = 1'b0, high_gain_byp_on = 1'b0;
    logic noisy_bias_off = 1'b0, noisy_byp_on = 1'b0;
    logic bias_off = 1'b1, byp_on = 1'b1;

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(0.0), .SEED(3))
        clean (.clk, .rst_n, .bias_off(high_gain_bias_off), .byp_on(high_gain_byp_on),
               .x_re, .x_im, .y_re(clean_re), .y_im(clean_im), .valid(clean_valid));

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(DENSITY), .GB_RE(GB_RE), .GB_IM(GB_IM), .K3B_RE(K3B_RE), .K3B_IM(K3B_IM),
                .DENSITY_B(DENSITY_B), .GO_RE(GO_RE), .GO_IM(GO_IM),
                .HG_SETTLE(1.0e-9), .BP_SETTLE(1.0e-9), .OFF_SETTLE(1.0e-9), .SEED(11))
        noisy (.clk, .rst_n, .bias_off(noisy_bias_off), .byp_on(noisy_byp_on),
               .x_re, .x_im, .y_re(noisy_re), .y_im(noisy_im), .valid(noisy_valid));

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(0.0), .GB_RE(GB_RE), .GB_IM(GB_IM), .K3B_RE(K3B_RE), .K3B_IM(K3B_IM),
                .DENSITY_B(0.0), .GO_RE(GO_RE), .GO_IM(GO_IM),
                .HG_SETTLE(HG_SETTLE), .BP_SETTLE(BP_SETTLE), .OFF_SETTLE(OFF_SETTLE), .SEED(5))
        stepped (.clk, .rst_n, .bias_off, .byp_on, .x_re, .x_im,
                 .y_re(stepped_re), .y_im(stepped_im), .valid(stepped_valid));

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic bit finite(real value);
        finite = (value == value) && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic fail(string message);
        $display("FAIL at %0t: %s", $time, message);
        errors++;
    endtask

    // Check every output after the first edge
    always @(negedge clk) begin
        if ($isunknown(clean_valid) || $isunknown(noisy_valid) || $isunknown(stepped_valid))
            fail("valid is unknown");
        if (!finite(clean_re) || !finite(clean_im) || !finite(noisy_re) || !finite(noisy_im) ||
            !finite(stepped_re) || !finite(stepped_im))
            fail("an output is not a finite number");
    end

    // Compare the clean model with its equation
    task automatic expect_equation(real re, real im);
        real level, factor_re, factor_im, want_re, want_im, distance;
        x_re = re;
        x_im = im;
        @(posedge clk);
        @(negedge clk);
        level = re * re + im * im;
        factor_re = 1.0 - K3_RE * level;
        factor_im = -K3_IM * level;
        want_re = G_RE * (re * factor_re - im * factor_im) - G_IM * (re * factor_im + im * factor_re);
        want_im = G_RE * (re * factor_im + im * factor_re) + G_IM * (re * factor_re - im * factor_im);
        distance = (clean_re - want_re) * (clean_re - want_re) + (clean_im - want_im) * (clean_im - want_im);
        if (distance > 1.0e-24 + 1.0e-20 * (want_re * want_re + want_im * want_im))
            fail($sformatf("x = %g%+gj gives %g%+gj, the equation %g%+gj",
                           re, im, clean_re, clean_im, want_re, want_im));
    endtask

    // Figures of each mode of the stepped model
    localparam integer OFF = 0, HIGH_GAIN = 1, BYPASS = 2;
    localparam integer GAIN_RE = 0, GAIN_IM = 1, CUBIC_RE = 2, CUBIC_IM = 3, SETTLE = 4;

    function automatic real figure(integer mode, integer item);
        case (mode)
            HIGH_GAIN: figure = item == GAIN_RE ? G_RE : item == GAIN_IM ? G_IM : item == CUBIC_RE ? K3_RE :
                                item == CUBIC_IM ? K3_IM : HG_SETTLE;
            BYPASS:    figure = item == GAIN_RE ? GB_RE : item == GAIN_IM ? GB_IM : item == CUBIC_RE ? K3B_RE :
                                item == CUBIC_IM ? K3B_IM : BP_SETTLE;
            default:   figure = item == GAIN_RE ? GO_RE : item == GAIN_IM ? GO_IM : item == SETTLE ? OFF_SETTLE : 0.0;
        endcase
    endfunction

    function automatic real settle_of(integer mode);
        return figure(mode, SETTLE);
    endfunction

    // Move of the stepped model, from its figures at the last change
    real    from [4];
    real    change_time;
    integer target;

    function automatic real moved(real time_ps, integer item);
        real share;
        share = (time_ps - change_time) * 1.0e-12 / settle_of(target);
        if (share >= 1.0)
            return figure(target, item);
        return from[item] + share * (figure(target, item) - from[item]);
    endfunction

    // Start the stepped model's move on a falling edge
    task automatic change(logic next_bias_off, logic next_byp_on, integer mode);
        real now [4];
        for (int item = 0; item < 4; item++)
            now[item] = moved($realtime, item);
        for (int item = 0; item < 4; item++)
            from[item] = now[item];
        target = mode;
        change_time = $realtime;
        bias_off = next_bias_off;
        byp_on = next_byp_on;
    endtask

    // Squared error of an output against the equation, in units of its tolerance
    function automatic real distance(real re, real im, real g_re, real g_im, real k3_re, real k3_im,
                                     real got_re, real got_im);
        real level, factor_re, factor_im, want_re, want_im;
        level = re * re + im * im;
        factor_re = 1.0 - k3_re * level;
        factor_im = -k3_im * level;
        want_re = g_re * (re * factor_re - im * factor_im) - g_im * (re * factor_im + im * factor_re);
        want_im = g_re * (re * factor_im + im * factor_re) + g_im * (re * factor_re - im * factor_im);
        return ((got_re - want_re) * (got_re - want_re) + (got_im - want_im) * (got_im - want_im)) /
               (1.0e-24 + 1.0e-20 * (want_re * want_re + want_im * want_im));
    endfunction

    function automatic real mode_distance(integer mode);
        return distance(x_re, x_im, figure(mode, GAIN_RE), figure(mode, GAIN_IM), figure(mode, CUBIC_RE),
                        figure(mode, CUBIC_IM), stepped_re, stepped_im);
    endfunction

    // Follow the stepped model for some samples
    // Each sample must match the move. Over a whole move, the last sample
    // before the settle time must still differ from the target and the first
    // after it must equal the target, so that the end is placed to one sample.
    task automatic expect_move(string name, integer samples, bit whole = 1'b1);
        real sampled, re, im, k3_re, k3_im, elapsed;
        bit before_seen, after_seen;
        before_seen = 1'b0;
        after_seen = 1'b0;
        x_re = 0.05;
        x_im = -0.02;
        repeat (samples) begin
            @(posedge clk);
            sampled = $realtime;
            @(negedge clk);
            re = moved(sampled, GAIN_RE);
            im = moved(sampled, GAIN_IM);
            k3_re = moved(sampled, CUBIC_RE);
            k3_im = moved(sampled, CUBIC_IM);
            elapsed = (sampled - change_time) * 1.0e-12;
            if (distance(x_re, x_im, re, im, k3_re, k3_im, stepped_re, stepped_im) > 1.0)
                fail($sformatf("%s: %0.3f ns after the change the output is %g%+gj, the move gives a gain of %g%+gj",
                               name, elapsed * 1.0e9, stepped_re, stepped_im, re, im));
            if (elapsed < settle_of(target) && elapsed + PERIOD * 1.0e-12 >= settle_of(target)) begin
                before_seen = 1'b1;
                if (mode_distance(target) <= 1.0)
                    fail($sformatf("%s: the target is reached before its settle time", name));
            end
            if (elapsed >= settle_of(target))
                after_seen = 1'b1;
        end
        if (whole && !(before_seen && after_seen))
            fail($sformatf("%s: %0d samples do not span the settle time", name, samples));
    endtask

    // Read the stepped model's count of pin errors
    task automatic expect_pin_errors(integer count);
        if (stepped.pin_errors != count)
            fail($sformatf("the model reported %0d pin errors, %0d were made", stepped.pin_errors, count));
    endtask

    // Measure the noisy model's quadrature variances with no input
    task automatic noise_variances(output real variance_re, output real variance_im,
                                   output real mean_re, output real mean_im, output real correlation);
        real sum_re, sum_im, power_re, power_im, product;
        x_re = 0.0;
        x_im = 0.0;
        @(posedge clk);
        sum_re = 0.0; sum_im = 0.0; power_re = 0.0; power_im = 0.0; product = 0.0;
        repeat (SAMPLES) begin
            @(negedge clk);
            sum_re += noisy_re;
            sum_im += noisy_im;
            power_re += noisy_re * noisy_re;
            power_im += noisy_im * noisy_im;
            product += noisy_re * noisy_im;
        end
        mean_re = sum_re / SAMPLES;
        mean_im = sum_im / SAMPLES;
        variance_re = power_re / SAMPLES - mean_re * mean_re;
        variance_im = power_im / SAMPLES - mean_im * mean_im;
        correlation = product / SAMPLES;
    endtask

    initial begin
        real correlation, mean_re, mean_im;
        real variance_re, variance_im, expected;

        // Hold reset for three edges
        $display("checking reset");
        repeat (3) @(posedge clk);
        @(negedge clk);
        if (clean_valid !== 1'b0 || noisy_valid !== 1'b0)
            fail("valid is not low in reset");
        if (clean_re != 0.0 || clean_im != 0.0 || noisy_re != 0.0 || noisy_im != 0.0)
            fail("an output is not zero in reset");
        rst_n = 1'b1;

        // Walk amplitudes and phases through the equation
        $display("checking the gain and the cubic term");
        expect_equation(0.0, 0.0);
        expect_equation(1.0e-3, 0.0);
        expect_equation(0.0, 2.5e-2);
        expect_equation(-3.0e-2, 1.0e-2);
        expect_equation(5.0e-2, -4.0e-2);
        expect_equation(0.2, 0.1);
        if (clean_valid !== 1'b1 || noisy_valid !== 1'b1)
            fail("valid is not high after reset");

        // Measure the noise with no input
        $display("checking the noise over %0d samples", SAMPLES);
        noise_variances(variance_re, variance_im, mean_re, mean_im, correlation);
        expected = DENSITY * FS;
        $display("quadrature variances %g and %g V^2 against S FS = %g V^2", variance_re, variance_im, expected);

        // Allow about five standard errors
        if (variance_re > 1.05 * expected || variance_re < 0.95 * expected ||
            variance_im > 1.05 * expected || variance_im < 0.95 * expected)
            fail("the noise variance is not S FS in each quadrature");
        if (mean_re * mean_re > 25.0 * expected / SAMPLES || mean_im * mean_im > 25.0 * expected / SAMPLES)
            fail("the noise has a mean");
        if (correlation > 0.05 * expected || correlation < -0.05 * expected)
            fail("the quadratures are correlated");

        // Measure the noise in bypass and in off
        $display("checking the noise in bypass and in off");
        noisy_bias_off = 1'b1;
        noisy_byp_on = 1'b1;
        noise_variances(variance_re, variance_im, mean_re, mean_im, correlation);
        expected = DENSITY_B * FS;
        $display("bypass quadrature variances %g and %g V^2 against S FS = %g V^2", variance_re, variance_im, expected);
        if (variance_re > 1.05 * expected || variance_re < 0.95 * expected ||
            variance_im > 1.05 * expected || variance_im < 0.95 * expected)
            fail("the bypass noise variance is not S FS in each quadrature");
        noisy_byp_on = 1'b0;
        noise_variances(variance_re, variance_im, mean_re, mean_im, correlation);
        if (variance_re != 0.0 || variance_im != 0.0 || mean_re != 0.0 || mean_im != 0.0)
            fail("the model makes noise in off");
        noisy_bias_off = 1'b0;

        // Step through the modes
        $display("checking the modes and their moves");
        target = BYPASS;
        change_time = 0.0;
        x_re = 0.05;
        x_im = -0.02;
        @(posedge clk);
        @(negedge clk);
        if (mode_distance(BYPASS) > 1.0)
            fail("the model does not start settled in bypass");
        change(1'b1, 1'b0, OFF);
        expect_move("bypass to off", 10);
        change(1'b0, 1'b0, HIGH_GAIN);
        expect_move("off to high gain", 20);
        change(1'b1, 1'b1, BYPASS);
        expect_move("high gain to bypass", 8);
        change(1'b0, 1'b0, HIGH_GAIN);
        expect_move("bypass to high gain, cut short", 8, 1'b0);
        change(1'b1, 1'b0, OFF);
        expect_move("high gain to off from the middle of a move", 10);
        expect_pin_errors(0);

        // Close the path across a biased amplifier during a move
        $display("checking the closed path and an unknown pin");
        change(1'b0, 1'b0, HIGH_GAIN);
        expect_move("off to high gain before the closed path", 5, 1'b0);
        byp_on = 1'b1;
        #1;
        expect_pin_errors(1);
        expect_move("off to high gain through the closed path", 5, 1'b0);
        change(1'b0, 1'b0, HIGH_GAIN);
        expect_move("out of the closed path into high gain", 20);
        byp_on = 1'bx;
        #1;
        expect_pin_errors(2);
        change(1'b0, 1'b0, HIGH_GAIN);
        expect_move("out of the unknown pin", 3, 1'b0);

        // Reset during a move
        $display("checking a reset during a move");
        change(1'b1, 1'b0, OFF);
        expect_move("high gain to off before the reset", 3, 1'b0);
        rst_n = 1'b0;
        #1;
        if (stepped_valid !== 1'b0 || stepped_re != 0.0 || stepped_im != 0.0)
            fail("reset does not clear the stepped model's outputs");
        @(negedge clk);
        rst_n = 1'b1;
        expect_move("high gain to off after the reset", 6);
        expect_pin_errors(2);

        // Reset again mid-run
        $display("checking a second reset");
        rst_n = 1'b0;
        #1;
        if (clean_valid !== 1'b0 || clean_re != 0.0)
            fail("reset does not clear the outputs");
        rst_n = 1'b1;

        if (errors == 0)
            $display("PASS");
        else
            $fatal(1, "%0d checks failed", errors);
        $finish;
    end

endmodule
