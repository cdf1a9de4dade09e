// Sequencer reset test
`timescale 1ns / 1ps

module ctrl_reset_tb;

    parameter int HELD = 8;
    parameter int AFTER = 32;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode = 2'bxx;
    logic       bias_off, byp_on, byp_iso, ready;
    logic [3:0] unknown = 4'b0000;
    int         looks = 0;

    lna_ctrl dut (
        .clk, .rst_n, .mode, .bias_off, .byp_on, .byp_iso, .ready
    );

    always #6.25 clk = ~clk;

    // Note every output that is x or z
    task automatic look();
        logic [3:0] now;
        now = {ready, byp_iso, byp_on, bias_off};
        looks++;
        for (int index = 0; index < 4; index++)
            if ($isunknown(now[index]))
                unknown[index] = 1'b1;
    endtask

    initial begin
        $display("checking the outputs through %0d cycles of reset with the mode unknown", HELD);
        #0 rst_n = 1'b0;
        #1 look();
        repeat (HELD) begin
            @(posedge clk);
            #1 look();
        end

        $display("checking the outputs through %0d cycles after release into off", AFTER);
        @(negedge clk);
        mode = 2'b00;
        rst_n = 1'b1;
        repeat (AFTER) begin
            @(posedge clk);
            #1 look();
        end

        $display("unknown outputs: bias_off %b, byp_on %b, byp_iso %b, ready %b in %0d looks",
                 unknown[0], unknown[1], unknown[2], unknown[3], looks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
