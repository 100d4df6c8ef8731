// =============================================================================
// cosim_rtl_bench.sv    driver and checker around a behavioural RAM
// =============================================================================

`timescale 1ns / 1ps

module cosim_rtl_bench #(
    parameter logic [2:0] PROGRAM       = 3'd0,
    parameter bit         DRIVE_DOUT    = 1'b1,
    parameter bit         ECHO_DIN      = 1'b0,
    parameter bit         ECHO_WRITE    = 1'b0,
    parameter bit         ECHO_ROBUST   = 1'b0,
    parameter int         STUCK_ADDRESS = -1,
    parameter int         STUCK_BIT     = 0,
    parameter logic       STUCK_VALUE   = 1'b0,
    parameter bit         TRACE         = 1'b0
);

    logic        clk = 1'b0;
    wire  [15:0] dout;
    logic [3:0]  addr_q;
    logic [15:0] din_q;
    logic        we_q, speed_q, pre_n, wl_en, done, skew;

    always #5 clk = ~clk;

    sram_test_driver driver (
        .clk            (clk),
        .program_select (PROGRAM),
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

    // Floating dout
    if (DRIVE_DOUT) begin : ram
        logic [15:0] model_dout;

        cosim_ram_model #(
            .ECHO_DIN      (ECHO_DIN),
            .ECHO_WRITE    (ECHO_WRITE),
            .ECHO_ROBUST   (ECHO_ROBUST),
            .STUCK_ADDRESS (STUCK_ADDRESS),
            .STUCK_BIT     (STUCK_BIT),
            .STUCK_VALUE   (STUCK_VALUE)
        ) model (
            .addr_q  (addr_q),
            .din_q   (din_q),
            .we_q    (we_q),
            .speed_q (speed_q),
            .wl_en   (wl_en),
            .dout    (model_dout)
        );

        assign dout = model_dout;
    end

    // Access trace, skipping the step from unknown at time zero
    if (TRACE) begin : trace
        always @(negedge wl_en)
            if ($time > 0)
                $display("access %s %s %0d %h", we_q ? "write" : "read",
                         speed_q ? "fast" : "robust", addr_q, din_q);
    end

    initial begin
        wait (done);
        #20 $finish;
    end

    initial begin
        #5000;
        $display("bench: time-out");
        $finish;
    end

endmodule
