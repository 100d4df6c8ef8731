// =============================================================================
// sram_sequencer.sv    input registers and access window, sram16x16
// =============================================================================

module sram_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        we,
    input  logic        speed,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        we_q,
    output logic        speed_q,
    output logic        pre_n,
    output logic        wl_en
);

    // Reset is asynchronous so that precharge holds and the wordline stays
    // closed from power-up, before the first clock edge arrives.

    // -------------------------------------------------------------------------
    // Access registers
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addr_q  <= 4'd0;
            din_q   <= 16'd0;
            we_q    <= 1'b0;
            speed_q <= 1'b0;
        end else if (en) begin
            addr_q  <= addr;
            din_q   <= din;
            we_q    <= we;
            speed_q <= speed;
        end
    end

    // -------------------------------------------------------------------------
    // Access window
    // -------------------------------------------------------------------------
    // Each window output is the XOR of two toggle flip-flops. The rising-edge
    // one flips at the start of an enabled cycle and the falling-edge one
    // copies it at the next falling edge, so the output is high for the high
    // phase only. One XOR input moves at each edge, so the output cannot
    // glitch, and the clock never passes through logic.
    logic pre_open_rise, pre_open_fall;
    logic wl_open_rise,  wl_open_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_open_rise <= 1'b0;
            wl_open_rise  <= 1'b0;
        end else if (en) begin
            pre_open_rise <= ~pre_open_rise;
            wl_open_rise  <= ~wl_open_rise;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_open_fall <= 1'b0;
            wl_open_fall  <= 1'b0;
        end else begin
            pre_open_fall <= pre_open_rise;
            wl_open_fall  <= wl_open_rise;
        end
    end

    assign pre_n = pre_open_rise ^ pre_open_fall;
    assign wl_en = wl_open_rise  ^ wl_open_fall;

endmodule
