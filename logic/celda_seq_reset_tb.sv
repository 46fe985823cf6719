// Sequencer reset test
`timescale 1ns / 1ps
module celda_seq_reset_tb;
    localparam real PERIOD_NS = 1.0e9 / 12.288e6;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic en = 1'bx;
    logic rst_n = 1'bx;
    wire bias_en, drive_en;
    int unknowns = 0;
    int samples = 0;
    logic reset_seen = 1'b0;

    celda_seq dut (.en, .clk, .rst_n, .bias_en, .drive_en);

    // gated 12.288 MHz clock
    always #(PERIOD_NS / 2.0) clk = clock_on ? !clk : 1'b0;

    // sample both outputs once reset has been applied
    task automatic sample(input string where);
        samples++;
        if ((^{bias_en, drive_en}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %.3f us (%s): bias_en %b, drive_en %b", $realtime / 1e3, where, bias_en, drive_en);
        end
    endtask
    always @(posedge clk or negedge clk) if (reset_seen) sample("clock edge");
    always @(bias_en or drive_en) if (reset_seen) #0.01 sample("output change");

    initial begin
        // reset with the clock stopped and EN unknown
        $display("reset test: RST_N low, no clock, EN unknown");
        #3.0 rst_n = 1'b0;
        #1.0 reset_seen = 1'b1;
        sample("reset, no clock");

        // start the clock under reset
        $display("reset test: clock under reset");
        clock_on = 1'b1;
        en = 1'b0;
        #(5.3 * PERIOD_NS);
        sample("reset, clock running");
        rst_n = 1'b1;

        // run a power-up and a power-down
        $display("reset test: power-up and power-down");
        #(4.2 * PERIOD_NS) en = 1'b1;
        #(80 * PERIOD_NS) en = 1'b0;
        #(10 * PERIOD_NS);

        // reset in each phase, with the clock stopped
        $display("reset test: reset in each phase with the clock stopped");
        for (int delay = 1; delay < 80; delay += 11) begin
            en = 1'b1;
            #(delay * PERIOD_NS + 17.0);
            clock_on = 1'b0;
            #(PERIOD_NS);
            rst_n = 1'b0;
            #0.5;
            sample("reset after a stopped clock");
            en = 1'b0;
            #(PERIOD_NS) rst_n = 1'b1;
            clock_on = 1'b1;
            #(8 * PERIOD_NS);
        end

        // release reset on a clock edge with EN high
        $display("reset test: release on a clock edge");
        en = 1'b1;
        rst_n = 1'b0;
        #(2 * PERIOD_NS);
        @(posedge clk) rst_n = 1'b1;
        #(70 * PERIOD_NS) en = 1'b0;
        #(10 * PERIOD_NS);

        $display("reset test: %0d samples", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
