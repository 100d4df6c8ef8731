// =============================================================================
// sequencer_reset_test.sv    Icarus reset test, sram_sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer_reset_test;

    localparam int RANDOM_SEED = 20240611;

    logic        clk, rst_n, en, we, speed;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        we_q, speed_q, pre_n, wl_en;

    sram_sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .we      (we),
        .speed   (speed),
        .addr    (addr),
        .din     (din),
        .addr_q  (addr_q),
        .din_q   (din_q),
        .we_q    (we_q),
        .speed_q (speed_q),
        .pre_n   (pre_n),
        .wl_en   (wl_en)
    );

    function automatic logic [23:0] unknown_bits(input logic [23:0] bits);
        for (int i = 0; i < 24; i++)
            unknown_bits[i] = $isunknown(bits[i]);
    endfunction

    // -------------------------------------------------------------------------
    // Reset sequence
    // -------------------------------------------------------------------------
    // An output bit counts once if it is x or z at any of three checks. The
    // first comes with clock and inputs still unknown, the second after clock
    // edges with random inputs under reset, the third after more edges with
    // the inputs unknown again.
    int unsigned seed;
    logic [23:0] unknown;

    initial begin
        seed     = RANDOM_SEED;
        unknown  = '0;
        {clk, rst_n, en, we, speed, addr, din} = 'x;

        #5  rst_n = 1'b0;
        #5  unknown |= unknown_bits({addr_q, din_q, we_q, speed_q, pre_n, wl_en});

        clk = 1'b0;
        repeat (4) begin
            {en, we, speed, addr, din} = $random(seed);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        unknown |= unknown_bits({addr_q, din_q, we_q, speed_q, pre_n, wl_en});

        {en, we, speed, addr, din} = 'x;
        repeat (2) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end
        unknown |= unknown_bits({addr_q, din_q, we_q, speed_q, pre_n, wl_en});

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
