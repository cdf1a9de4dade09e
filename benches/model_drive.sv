// LNA model drive from a stimulus file
`timescale 1ps / 1fs

module model_drive;

    parameter real    FS         = 160.0e6;
    parameter real    G_RE       = 1.0;
    parameter real    G_IM       = 0.0;
    parameter real    K3_RE      = 0.0;
    parameter real    K3_IM      = 0.0;
    parameter real    DENSITY    = 0.0;
    parameter real    GB_RE      = 1.0;
    parameter real    GB_IM      = 0.0;
    parameter real    K3B_RE     = 0.0;
    parameter real    K3B_IM     = 0.0;
    parameter real    DENSITY_B  = 0.0;
    parameter real    GO_RE      = 0.0;
    parameter real    GO_IM      = 0.0;
    parameter real    HG_SETTLE  = 0.0;
    parameter real    BP_SETTLE  = 0.0;
    parameter real    OFF_SETTLE = 0.0;
    parameter integer SEED       = 1;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_off, byp_on;
    real  x_re = 0.0, x_im = 0.0;
    real  y_re, y_im;
    logic valid;

    lna_model #(.FS(FS), .G_RE(G_RE), .G_IM(G_IM), .K3_RE(K3_RE), .K3_IM(K3_IM),
                .DENSITY(DENSITY), .GB_RE(GB_RE), .GB_IM(GB_IM), .K3B_RE(K3B_RE),
                .K3B_IM(K3B_IM), .DENSITY_B(DENSITY_B), .GO_RE(GO_RE), .GO_IM(GO_IM),
                .HG_SETTLE(HG_SETTLE), .BP_SETTLE(BP_SETTLE), .OFF_SETTLE(OFF_SETTLE),
                .SEED(SEED))
        dut (.clk, .rst_n, .bias_off, .byp_on, .x_re, .x_im, .y_re, .y_im, .valid);

    // Hold the pins of one mode from time zero
    // The model starts settled in the mode that its pins give at time zero.
    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode))
            mode = "high_gain";
        if (mode == "high_gain") begin
            bias_off = 1'b0;
            byp_on = 1'b0;
        end else if (mode == "bypass") begin
            bias_off = 1'b1;
            byp_on = 1'b1;
        end else if (mode == "off") begin
            bias_off = 1'b1;
            byp_on = 1'b0;
        end else begin
            $fatal(1, "+mode=%s is none of high_gain, bypass and off", mode);
        end
    end

    always #(0.5e12 / FS) clk = ~clk;

    initial begin
        string stimulus, response;
        integer input_file, output_file, count, samples;

        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("response=%s", response))
            $fatal(1, "give +stimulus=FILE and +response=FILE");
        input_file = $fopen(stimulus, "r");
        if (input_file == 0)
            $fatal(1, "cannot read %s", stimulus);
        output_file = $fopen(response, "w");
        if (output_file == 0)
            $fatal(1, "cannot write %s", response);

        // Release reset
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // Feed one sample each edge
        samples = 0;
        $fdisplay(output_file, "sample x_re x_im y_re y_im");
        while (!$feof(input_file)) begin
            count = $fscanf(input_file, "%f %f\n", x_re, x_im);
            if (count != 2) begin
                if ($feof(input_file) && count <= 0)
                    break;
                $fatal(1, "%s line %0d is not two numbers", stimulus, samples + 1);
            end
            @(posedge clk);
            @(negedge clk);
            if (valid !== 1'b1)
                $fatal(1, "valid is %b after sample %0d", valid, samples + 1);
            if (!(y_re == y_re) || !(y_im == y_im))
                $fatal(1, "the output of sample %0d is not a number", samples + 1);
            samples++;
            $fdisplay(output_file, "%0d %.12e %.12e %.12e %.12e", samples, x_re, x_im, y_re, y_im);
        end
        $fclose(input_file);
        $fclose(output_file);
        if (samples == 0)
            $fatal(1, "%s holds no samples", stimulus);
        $display("model_drive: %0d samples", samples);
        $finish;
    end

endmodule
