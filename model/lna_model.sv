// LNA complex-envelope model
`timescale 1ps / 1fs

module lna_model #(
    parameter real    FS         = 160.0e6,  // sample rate (Hz)

    // High gain
    parameter real    G_RE       = 7.0,      // S21 at 5.25 GHz
    parameter real    G_IM       = 0.0,
    parameter real    K3_RE      = 0.0,      // cubic term (1/V^2)
    parameter real    K3_IM      = 0.0,
    parameter real    DENSITY    = 0.0,      // own output noise density (V^2/Hz, one-sided)

    // Bypass
    parameter real    GB_RE      = 0.4877,
    parameter real    GB_IM      = 0.2451,
    parameter real    K3B_RE     = 0.0498,
    parameter real    K3B_IM     = -0.0183,
    parameter real    DENSITY_B  = 1.23e-19,

    // Off
    parameter real    GO_RE      = -5.24e-3,
    parameter real    GO_IM      = 1.57e-3,

    // Settle times from the pin edge that completes each mode (s)
    parameter real    HG_SETTLE  = 134.0e-9,
    parameter real    BP_SETTLE  = 2.1e-9,
    parameter real    OFF_SETTLE = 17.7e-9,

    parameter integer SEED       = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic bias_off,
    input  logic byp_on,
    input  real  x_re,   // peak incident envelope (V)
    input  real  x_im,
    output real  y_re,   // peak output envelope into 50 ohm (V)
    output real  y_im,
    output logic valid
);

    localparam real PI = 3.14159265358979323846;

    typedef enum logic [1:0] {OFF, HIGH_GAIN, BYPASS} mode_t;

    integer state = SEED;
    real    gain_re, gain_im;
    real    noise_re, noise_im;
    real    last_edge = -1.0;
    bit     rate_reported = 1'b0;

    // Mode move, counted from the last change of the pins
    mode_t  target = OFF;
    real    change_time = 0.0;
    real    from_re = GO_RE, from_im = GO_IM, from_k3_re = 0.0, from_k3_im = 0.0, from_sigma = 0.0;
    real    now_re, now_im, now_k3_re, now_k3_im, now_sigma;
    integer pin_errors = 0;

    // Spread the density over the sample band
    // A one-sided density S around the carrier is a complex envelope of
    // two-sided density 2 S, so each sample carries 2 S FS, split equally
    // between the two quadratures.
    function automatic real sigma_of(mode_t mode);
        case (mode)
            HIGH_GAIN: sigma_of = $sqrt(DENSITY * FS);
            BYPASS:    sigma_of = $sqrt(DENSITY_B * FS);
            default:   sigma_of = 0.0;
        endcase
    endfunction

    function automatic real settle_of(mode_t mode);
        case (mode)
            HIGH_GAIN: settle_of = HG_SETTLE;
            BYPASS:    settle_of = BP_SETTLE;
            default:   settle_of = OFF_SETTLE;
        endcase
    endfunction

    // Look up a mode's gain and cubic term
    task automatic figures_of(input mode_t mode, output real re, output real im,
                              output real k3_re, output real k3_im);
        case (mode)
            HIGH_GAIN: begin re = G_RE;  im = G_IM;  k3_re = K3_RE;  k3_im = K3_IM;  end
            BYPASS:    begin re = GB_RE; im = GB_IM; k3_re = K3B_RE; k3_im = K3B_IM; end
            default:   begin re = GO_RE; im = GO_IM; k3_re = 0.0;    k3_im = 0.0;    end
        endcase
    endtask

    // Place the model on its move at this time
    // The gain, the cubic term and the noise sigma each move in a straight
    // line from their values at the last change to the target's, and equal
    // the target's exactly once its settle time has passed.
    task automatic present();
        real to_re, to_im, to_k3_re, to_k3_im, share;
        figures_of(target, to_re, to_im, to_k3_re, to_k3_im);
        share = 1.0;
        if (settle_of(target) > 0.0)
            share = ($realtime - change_time) * 1.0e-12 / settle_of(target);
        if (share >= 1.0) begin
            now_re = to_re;
            now_im = to_im;
            now_k3_re = to_k3_re;
            now_k3_im = to_k3_im;
            now_sigma = sigma_of(target);
        end else begin
            now_re = from_re + share * (to_re - from_re);
            now_im = from_im + share * (to_im - from_im);
            now_k3_re = from_k3_re + share * (to_k3_re - from_k3_re);
            now_k3_im = from_k3_im + share * (to_k3_im - from_k3_im);
            now_sigma = from_sigma + share * (sigma_of(target) - from_sigma);
        end
    endtask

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

    // Test each pin alone, because Icarus reads any concatenation as unknown in $isunknown
    function automatic bit unknown();
        unknown = $isunknown(bias_off) || $isunknown(byp_on);
    endfunction

    function automatic bit closed();
        closed = bias_off === 1'b0 && byp_on === 1'b1;
    endfunction

    function automatic mode_t decoded();
        if (!bias_off)
            decoded = HIGH_GAIN;
        else if (byp_on)
            decoded = BYPASS;
        else
            decoded = OFF;
    endfunction

    // Start settled in the mode of the pins at time zero
    // The model starts in off where they are unknown. The second look after
    // #0 catches pins that are given by a declaration, which raises no event.
    task automatic start();
        if (!closed() && !unknown()) begin
            target = decoded();
            figures_of(target, from_re, from_im, from_k3_re, from_k3_im);
            from_sigma = sigma_of(target);
        end
    endtask

    initial #0 start();

    // Follow the pins
    // A closed path across a biased amplifier, or a pin that turns unknown
    // after time zero, is reported and leaves the move as it was.
    always @(bias_off or byp_on) begin
        if (closed()) begin
            $error("lna_model: bias_off low with byp_on high closes the path across a biased amplifier");
            pin_errors++;
        end else if (unknown() && $realtime > 0.0) begin
            $error("lna_model: bias_off %b with byp_on %b, a pin is unknown", bias_off, byp_on);
            pin_errors++;
        end else if ($realtime == 0.0) begin
            start();
        end else begin
            present();
            from_re = now_re;
            from_im = now_im;
            from_k3_re = now_k3_re;
            from_k3_im = now_k3_im;
            from_sigma = now_sigma;
            target = decoded();
            change_time = $realtime;
        end
    end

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
            present();
            gain_re = 1.0 - (now_k3_re * (x_re * x_re + x_im * x_im));
            gain_im = -(now_k3_im * (x_re * x_re + x_im * x_im));
            gaussian(noise_re, noise_im);
            y_re  <= now_re * (x_re * gain_re - x_im * gain_im)
                   - now_im * (x_re * gain_im + x_im * gain_re) + now_sigma * noise_re;
            y_im  <= now_re * (x_re * gain_im + x_im * gain_re)
                   + now_im * (x_re * gain_re - x_im * gain_im) + now_sigma * noise_im;
            valid <= 1'b1;
        end
    end

endmodule
