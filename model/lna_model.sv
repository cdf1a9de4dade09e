// LNA complex-envelope model
`timescale 1ps / 1fs

module lna_model #(
    parameter real    FS      = 160.0e6,  // sample rate (Hz)
    parameter real    G_RE    = 7.0,      // S21 at 5.25 GHz
    parameter real    G_IM    = 0.0,
    parameter real    K3_RE   = 0.0,      // cubic term (1/V^2)
    parameter real    K3_IM   = 0.0,
    parameter real    DENSITY = 0.0,      // own output noise density (V^2/Hz, one-sided)
    parameter integer SEED    = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  x_re,   // peak incident envelope (V)
    input  real  x_im,
    output real  y_re,   // peak output envelope into 50 ohm (V)
    output real  y_im,
    output logic valid
);

    localparam real PI = 3.14159265358979323846;

    integer state = SEED;
    real    sigma;
    real    gain_re, gain_im;
    real    noise_re, noise_im;
    real    last_edge = -1.0;
    bit     rate_reported = 1'b0;

    // Spread the density over the sample band
    // A one-sided density S around the carrier is a complex envelope of
    // two-sided density 2 S, so each sample carries 2 S FS, split equally
    // between the two quadratures.
    initial sigma = $sqrt(DENSITY * FS);

    // Draw a uniform number in (0, 1)
    function automatic real uniform();
        uniform = ($unsigned($random(state)) + 0.5) / 4294967296.0;
    endfunction

    // Draw a complex Gaussian pair
    task automatic gaussian(output real re, output real im);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * PI * uniform();
        re = radius * $cos(angle);
        im = radius * $sin(angle);
    endtask

    // Check the clock against FS
    // The noise power follows FS, so a clock at another rate gives the
    // wrong noise floor. The first mismatch is reported once.
    always @(posedge clk) begin
        if (last_edge >= 0.0 && !rate_reported &&
            (($realtime - last_edge) * 1.0e-12 * FS > 1.001 ||
             ($realtime - last_edge) * 1.0e-12 * FS < 0.999)) begin
            $error("lna_model: clock period %0.3f ps, FS gives %0.3f ps",
                   $realtime - last_edge, 1.0e12 / FS);
            rate_reported = 1'b1;
        end
        last_edge = $realtime;
    end

    // Apply y = G x (1 - k3 |x|^2) + n
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y_re  <= 0.0;
            y_im  <= 0.0;
            valid <= 1'b0;
        end else begin
            gain_re = 1.0 - (K3_RE * (x_re * x_re + x_im * x_im));
            gain_im = -(K3_IM * (x_re * x_re + x_im * x_im));
            gaussian(noise_re, noise_im);
            y_re  <= G_RE * (x_re * gain_re - x_im * gain_im)
                   - G_IM * (x_re * gain_im + x_im * gain_re) + sigma * noise_re;
            y_im  <= G_RE * (x_re * gain_im + x_im * gain_re)
                   + G_IM * (x_re * gain_re - x_im * gain_im) + sigma * noise_im;
            valid <= 1'b1;
        end
    end

endmodule
