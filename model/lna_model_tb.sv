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

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  x_re = 0.0, x_im = 0.0;
    real  clean_re, clean_im, noisy_re, noisy_im;
    logic clean_valid, noisy_valid;
    integer errors = 0;

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(0.0), .SEED(3))
        clean (.clk, .rst_n, .x_re, .x_im, .y_re(clean_re), .y_im(clean_im), .valid(clean_valid));

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(DENSITY), .SEED(11))
        noisy (.clk, .rst_n, .x_re, .x_im, .y_re(noisy_re), .y_im(noisy_im), .valid(noisy_valid));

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
        if ($isunknown(clean_valid) || $isunknown(noisy_valid))
            fail("valid is unknown");
        if (!finite(clean_re) || !finite(clean_im) || !finite(noisy_re) || !finite(noisy_im))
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

    initial begin
        real sum_re, sum_im, power_re, power_im, correlation, mean_re, mean_im;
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
        x_re = 0.0;
        x_im = 0.0;
        @(posedge clk);
        sum_re = 0.0; sum_im = 0.0; power_re = 0.0; power_im = 0.0; correlation = 0.0;
        repeat (SAMPLES) begin
            @(negedge clk);
            sum_re += noisy_re;
            sum_im += noisy_im;
            power_re += noisy_re * noisy_re;
            power_im += noisy_im * noisy_im;
            correlation += noisy_re * noisy_im;
        end
        expected = DENSITY * FS;
        mean_re = sum_re / SAMPLES;
        mean_im = sum_im / SAMPLES;
        variance_re = power_re / SAMPLES - mean_re * mean_re;
        variance_im = power_im / SAMPLES - mean_im * mean_im;
        $display("quadrature variances %g and %g V^2 against S FS = %g V^2", variance_re, variance_im, expected);

        // Allow about five standard errors
        if (variance_re > 1.05 * expected || variance_re < 0.95 * expected ||
            variance_im > 1.05 * expected || variance_im < 0.95 * expected)
            fail("the noise variance is not S FS in each quadrature");
        if (mean_re * mean_re > 25.0 * expected / SAMPLES || mean_im * mean_im > 25.0 * expected / SAMPLES)
            fail("the noise has a mean");
        if (correlation / SAMPLES > 0.05 * expected || correlation / SAMPLES < -0.05 * expected)
            fail("the quadratures are correlated");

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
