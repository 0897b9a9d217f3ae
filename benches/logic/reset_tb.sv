`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;
    localparam int  CYCLE_LIMIT = 40;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic [7:0]  q;
    logic        ce, we, pd, ret, done, pass;
    logic [3:0]  a;
    logic [7:0]  d;
    logic [17:0] unknown = '0;
    int          checks = 0;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    tisram_model macro (.clk, .ce, .we, .a, .d, .pd, .ret, .q);
    selftest dut (.clk, .rst_n, .q, .ce, .we, .a, .d, .pd, .ret, .done, .pass);

    task automatic check(input string when);
        logic [17:0] outputs;

        outputs = {ce, we, a, d, pd, ret, done, pass};
        checks++;
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("failure: output bit %0d of {ce, we, a, d, pd, ret, done, pass} is %b %s, at %0.1f ns",
                         bit_index, outputs[bit_index], when, $realtime);
            end
        end
    endtask

    initial begin
        // reset asserted with the clock stopped
        #1 rst_n = 1'b0;
        #1 check("right after reset with the clock stopped");

        clock_on = 1'b1;
        repeat (3) begin
            @(posedge clk) #1 check("in reset at a rise");
            @(negedge clk) #1 check("in reset at a fall");
        end

        #2 rst_n = 1'b1;
        #1 check("right after release");
        for (int cycle = 0; cycle < CYCLE_LIMIT && done !== 1'b1; cycle++) begin
            @(negedge clk) #1 check("after release at a fall");
            @(posedge clk) #6 check("after release, 6 ns after a rise");
        end
        if (done !== 1'b1)
            $display("reset_tb: done did not rise");

        // a second run, reset in its middle between edges
        #3 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        repeat (20) @(negedge clk);
        #3 rst_n = 1'b0;
        #1 check("right after reset in the middle of a run");
        @(posedge clk) #1 check("in reset at a rise");

        $display("reset_tb: %0d checks ended", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #(PERIOD * CYCLE_LIMIT * 10);
        $display("reset_tb: time limit reached");
        $fatal(1);
    end

endmodule
