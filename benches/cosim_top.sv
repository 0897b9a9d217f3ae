// vlnggen orders separate ports as Verilator lists them, so the pins travel in one vector each
// way, most significant bit first in d_cosim's port lists
module cosim_top (
    input  logic [9:0]  pins_in,
    output logic [17:0] pins_out
);

    logic       clk;
    logic       rst_n;
    logic [7:0] q;
    logic       ce;
    logic       we;
    logic [3:0] a;
    logic [7:0] d;
    logic       pd;
    logic       ret;
    logic       done;
    logic       pass;

    assign {clk, rst_n, q} = pins_in;
    assign pins_out = {ce, we, a, d, pd, ret, done, pass};

    selftest selftest (
        .clk  (clk),
        .rst_n(rst_n),
        .q    (q),
        .ce   (ce),
        .we   (we),
        .a    (a),
        .d    (d),
        .pd   (pd),
        .ret  (ret),
        .done (done),
        .pass (pass)
    );

endmodule
