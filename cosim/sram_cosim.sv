// =============================================================================
// sram_cosim.sv    d_cosim top of the sram16x16 test driver
// =============================================================================

// vlnggen orders ports alphabetically, so the top has one input vector and
// one output vector. The first node of each d_cosim list is the top bit.
module sram_cosim (
    input  logic [19:0] port_in,
    output logic [25:0] port_out
);

    logic        clk;
    logic [2:0]  program_select;
    logic [15:0] dout;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        we_q, speed_q, pre_n, wl_en, done, skew;

    assign {clk, program_select, dout} = port_in;
    assign port_out = {addr_q, din_q, we_q, speed_q, pre_n, wl_en, done, skew};

    sram_test_driver driver (
        .clk            (clk),
        .program_select (program_select),
        .dout           (dout),
        .addr_q         (addr_q),
        .din_q          (din_q),
        .we_q           (we_q),
        .speed_q        (speed_q),
        .pre_n          (pre_n),
        .wl_en          (wl_en),
        .done           (done),
        .skew           (skew)
    );

endmodule
