`timescale 1ns / 1ps

module tisram_model #(
    parameter real ACCESS = 5.0,
    parameter real SETUP  = 0.5,
    parameter real HOLD   = 0.3
) (
    input  logic       clk,
    input  logic       ce,
    input  logic       we,
    input  logic [3:0] a,
    input  logic [7:0] d,
    input  logic       pd,
    input  logic       ret,
    output logic [7:0] q
);

    logic [7:0] memory [16];
    realtime    last_change;
    realtime    last_rise;
    int         violations;
    int         writes [16];
    int         reads [16];

    // Q is unknown until the first read, as in the transistor macro
    initial begin
        q           = 'x;
        last_change = -1.0e9;
        last_rise   = -1.0e9;
        violations  = 0;
        for (int word = 0; word < 16; word++) begin
            memory[word] = 'x;
            writes[word] = 0;
            reads[word]  = 0;
        end
    end

    // port rules
    always @(ce or we or a or d) begin
        last_change = $realtime;
        if ($realtime - last_rise < HOLD) begin
            violations++;
            $display("model: inputs changed %0.3f ns after the CLK rise at %0.3f ns",
                     $realtime - last_rise, last_rise);
        end
    end

    // the self-test never enters power-down, so PD and RET stay low
    always @(pd or ret) begin
        if ((pd !== 1'b0 || ret !== 1'b0) && $realtime > 0) begin
            violations++;
            $display("model: PD is %b and RET is %b at %0.3f ns", pd, ret, $realtime);
        end
    end

    // access at the CLK rise
    always @(posedge clk) begin
        last_rise = $realtime;
        if ($realtime - last_change < SETUP) begin
            violations++;
            $display("model: inputs changed %0.3f ns before the CLK rise at %0.3f ns",
                     $realtime - last_change, $realtime);
        end

        if (pd !== 1'b0) begin
            violations++;
            $display("model: PD is %b at the CLK rise at %0.3f ns", pd, $realtime);
        end

        if (pd === 1'b0 && ce !== 1'b0) begin
            // Icarus 13 returned 1 from $isunknown of a concatenation without X, so X is found by reduction
            if ((^{ce, we, a}) === 1'bx || (we === 1'b1 && (^d) === 1'bx)) begin
                violations++;
                $display("model: unknown CE, WE, A or D (%b %b %h %h) at the CLK rise at %0.3f ns", ce, we, a, d, $realtime);
            end

            if (we === 1'b1) begin
                if ((^a) === 1'bx) begin
                    for (int word = 0; word < 16; word++)
                        memory[word] = 'x;
                end else begin
                    memory[a] = d;
                    writes[a]++;
                end
            end else begin
                if ((^a) !== 1'bx)
                    reads[a]++;
                // Q is unknown from just after the rise to the access time, so an early sample reads X
                q <= #(0.1) 'x;
                q <= #(ACCESS) (^a) === 1'bx ? 8'bx : memory[a];
            end
        end
    end

endmodule
