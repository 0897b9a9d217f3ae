module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] q,
    output logic       ce,
    output logic       we,
    output logic [3:0] a,
    output logic [7:0] d,
    output logic       pd,
    output logic       ret,
    output logic       done,
    output logic       pass
);

    typedef enum logic [1:0] {WRITE, READ, CHECK, FINISHED} state_t;

    state_t     state;
    logic [3:0] address;
    logic [3:0] checked;
    logic       mismatch;

    function automatic logic [7:0] pattern(input logic [3:0] word);
        return {~word, word};
    endfunction

    // inputs move on the falling edge, half a cycle from either CLK rise;
    // Q of the read launched one fall earlier is sampled on the same edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WRITE;
            address  <= '0;
            checked  <= '0;
            mismatch <= 1'b0;
            ce       <= 1'b0;
            we       <= 1'b0;
            a        <= '0;
            d        <= '0;
            done     <= 1'b0;
            pass     <= 1'b0;
        end else begin
            case (state)
                WRITE: begin
                    ce      <= 1'b1;
                    we      <= 1'b1;
                    a       <= address;
                    d       <= pattern(address);
                    address <= address + 4'd1;
                    if (address == 4'd15)
                        state <= READ;
                end

                READ: begin
                    ce      <= 1'b1;
                    we      <= 1'b0;
                    a       <= address;
                    address <= address + 4'd1;
                    if (address != 4'd0) begin
                        mismatch <= mismatch || q != pattern(checked);
                        checked  <= checked + 4'd1;
                    end
                    if (address == 4'd15)
                        state <= CHECK;
                end

                CHECK: begin
                    ce    <= 1'b0;
                    we    <= 1'b0;
                    state <= FINISHED;
                    done  <= 1'b1;
                    pass  <= !(mismatch || q != pattern(checked));
                end

                default: begin
                    ce <= 1'b0;
                    we <= 1'b0;
                end
            endcase
        end
    end

    assign pd  = 1'b0;
    assign ret = 1'b0;

endmodule
