`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD = 20.0;
    localparam int  CYCLE_LIMIT = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] q_macro;
    wire  [7:0] q;
    logic       ce, we, pd, ret, done, pass;
    logic [3:0] a;
    logic [7:0] d;
    logic [7:0] stuck_mask = '0;
    logic [7:0] stuck_ones = '0;
    int         failures = 0;
    int         runs = 0;

    always #(PERIOD / 2) clk = ~clk;

    tisram_model macro (.clk, .ce, .we, .a, .d, .pd, .ret, .q(q_macro));

    // the stuck bit sits on the wire between the macro and the self-test
    assign q = (q_macro & ~stuck_mask) | (stuck_ones & stuck_mask);

    selftest dut (.clk, .rst_n, .q, .ce, .we, .a, .d, .pd, .ret, .done, .pass);

    function automatic logic [7:0] pattern(input int word);
        return {~word[3:0], word[3:0]};
    endfunction

    task automatic fail(input string run_name, input string message);
        failures++;
        $display("failure: %s: %s", run_name, message);
    endtask

    // pass never ahead of done
    always @(posedge clk)
        if (rst_n === 1'b1 && pass !== 1'b0 && done !== 1'b1)
            fail("monitor", $sformatf("pass is %b while done is %b at %0.1f ns", pass, done, $realtime));

    task automatic run(input string run_name, input int stuck_bit, input logic stuck_value,
                       input int flipped_word, input logic [7:0] flip, input logic expect_pass);
        int cycles;
        int violations_before;
        logic flipped;

        runs++;
        stuck_mask = stuck_bit < 0 ? 8'h00 : 8'h01 << stuck_bit;
        stuck_ones = {8{stuck_value}};

        // reset between rises, released 2 ns after a rise
        @(negedge clk);
        #3 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        for (int word = 0; word < 16; word++) begin
            macro.writes[word] = 0;
            macro.reads[word] = 0;
            if (runs > 1)
                macro.memory[word] = ~pattern(word);
        end
        violations_before = macro.violations;
        #2 rst_n = 1'b1;

        // a flipped word is changed in the array after its write and before its read
        cycles = 0;
        flipped = 1'b0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (flipped_word >= 0 && !flipped && macro.writes[flipped_word] > 0) begin
                macro.memory[flipped_word] = macro.memory[flipped_word] ^ flip;
                flipped = 1'b1;
            end
        end
        #1;

        if (done !== 1'b1) begin
            fail(run_name, $sformatf("done is %b after %0d cycles", done, cycles));
        end else if (pass !== expect_pass) begin
            fail(run_name, $sformatf("pass is %b after done, expected %b", pass, expect_pass));
        end

        // done and pass hold, and the macro is left alone
        repeat (4) begin
            @(negedge clk);
            #1;
            if (done !== 1'b1 || pass !== expect_pass)
                fail(run_name, $sformatf("done %b, pass %b at %0.1f ns, after the end", done, pass, $realtime));
            if (ce !== 1'b0)
                fail(run_name, $sformatf("CE is %b at %0.1f ns, after the end", ce, $realtime));
        end

        for (int word = 0; word < 16; word++) begin
            if (macro.writes[word] != 1)
                fail(run_name, $sformatf("word %0d written %0d times", word, macro.writes[word]));
            if (macro.reads[word] != 1)
                fail(run_name, $sformatf("word %0d read %0d times", word, macro.reads[word]));
            if (macro.memory[word] !== (word == flipped_word ? pattern(word) ^ flip : pattern(word)))
                fail(run_name, $sformatf("word %0d holds %h, pattern %h", word, macro.memory[word], pattern(word)));
        end

        if (macro.violations != violations_before)
            fail(run_name, $sformatf("%0d port rule violations at the macro", macro.violations - violations_before));

        $display("run %s: done after %0d cycles, pass %b", run_name, cycles, pass);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        run("normal", -1, 1'b0, -1, 8'h00, 1'b1);
        run("q2_stuck_high", 2, 1'b1, -1, 8'h00, 1'b0);
        run("q6_stuck_low", 6, 1'b0, -1, 8'h00, 1'b0);
        run("word0_bit1_flipped", -1, 1'b0, 0, 8'h02, 1'b0);
        run("word15_bit7_flipped", -1, 1'b0, 15, 8'h80, 1'b0);
        $display("selftest_tb: %0d runs ended", runs);
        $display("failures = %0d", failures);
        $finish;
    end

    // stops a hung run without a count
    initial begin
        #(PERIOD * CYCLE_LIMIT * 10);
        $display("selftest_tb: time limit reached");
        $fatal(1);
    end

endmodule
