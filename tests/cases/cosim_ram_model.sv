// =============================================================================
// cosim_ram_model.sv    behavioural sram16x16 for the driver test
// =============================================================================

// A stuck cell is planted by overriding STUCK_ADDRESS (-1 leaves every cell
// healthy), STUCK_BIT and STUCK_VALUE from the test. ECHO_DIN returns the
// latched input data in place of the stored word, ECHO_WRITE returns the
// data of a write in the read right after it, and ECHO_ROBUST returns the
// word of a robust read in a fast read right after it.
module cosim_ram_model #(
    parameter bit   ECHO_DIN      = 1'b0,
    parameter bit   ECHO_WRITE    = 1'b0,
    parameter bit   ECHO_ROBUST   = 1'b0,
    parameter int   STUCK_ADDRESS = -1,
    parameter int   STUCK_BIT     = 0,
    parameter logic STUCK_VALUE   = 1'b0
) (
    input  logic [3:0]  addr_q,
    input  logic [15:0] din_q,
    input  logic        we_q,
    input  logic        speed_q,
    input  logic        wl_en,
    output logic [15:0] dout
);

    logic [15:0] memory [16];
    logic        wrote    = 1'b0;
    logic        sensed   = 1'b0;
    logic [15:0] written;

    // Start state of the macro benches
    initial
        for (int word = 0; word < 16; word++)
            memory[word] = word[0] ? 16'h5555 : 16'hAAAA;

    // The access completes at the close of the window, while the latched
    // address and data are still stable.
    always @(negedge wl_en) begin
        if (we_q)
            memory[addr_q] = din_q;
        else if (ECHO_WRITE && wrote)
            dout = written;
        else if (!(ECHO_ROBUST && sensed && speed_q))
            dout = ECHO_DIN ? din_q : memory[addr_q];
        wrote   = we_q;
        sensed  = !we_q && !speed_q;
        written = din_q;
        if (int'(addr_q) == STUCK_ADDRESS) begin
            memory[addr_q][STUCK_BIT] = STUCK_VALUE;
            if (!we_q)
                dout[STUCK_BIT] = STUCK_VALUE;
        end
    end

endmodule
