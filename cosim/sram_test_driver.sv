// =============================================================================
// sram_test_driver.sv    test programs and read checker, sram16x16
// =============================================================================

module sram_test_driver (
    input  logic        clk,
    input  logic [2:0]  program_select,
    input  logic [15:0] dout,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        we_q,
    output logic        speed_q,
    output logic        pre_n,
    output logic        wl_en,
    output logic        done,
    output logic        skew
);

    localparam logic [2:0]  PROGRAM_PATTERNS  = 3'd0;
    localparam logic [2:0]  PROGRAM_CORNERS   = 3'd1;
    localparam logic [2:0]  PROGRAM_READ      = 3'd2;
    localparam logic [2:0]  PROGRAM_REFERENCE = 3'd3;
    localparam logic [2:0]  PROGRAM_POWER_UP  = 3'd4;

    localparam logic [15:0] READ_WORD         = 16'h5AA5;
    localparam logic [15:0] SKEW_WORD         = 16'h3C3C;

    localparam logic        WRITE             = 1'b1;
    localparam logic        READ              = 1'b0;
    localparam logic        FAST              = 1'b1;
    localparam logic        ROBUST            = 1'b0;
    localparam logic        SKEWED            = 1'b1;
    localparam logic        ON_TIME           = 1'b0;

    // -------------------------------------------------------------------------
    // Test programs
    // -------------------------------------------------------------------------
    typedef struct packed {
        logic        last;
        logic        en;
        logic        skew;
        logic        we;
        logic        speed;
        logic [3:0]  addr;
        logic [15:0] data;
    } command_t;

    function automatic logic [15:0] pattern_word(input logic [1:0] pattern,
                                                 input logic [3:0] addr);
        case (pattern)
            2'd0:    pattern_word = addr[0] ? 16'hAAAA : 16'h5555;
            2'd1:    pattern_word = addr[0] ? 16'h5555 : 16'hAAAA;
            default: pattern_word = 16'd1 << addr;
        endcase
    endfunction

    // Start state of the macro benches, with (row + bit) mod 2 in every cell
    function automatic logic [15:0] preset_word(input logic odd_row);
        return odd_row ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic command_t access(input logic        write,
                                        input logic        fast,
                                        input logic        skewed,
                                        input logic [3:0]  address,
                                        input logic [15:0] word);
        command_t command;
        command.last  = 1'b0;
        command.en    = 1'b1;
        command.skew  = skewed;
        command.we    = write;
        command.speed = fast;
        command.addr  = address;
        command.data  = write ? word : ~word;
        return command;
    endfunction

    // Each pattern takes 48 steps: 16 writes, 16 fast reads, 16 robust reads.
    // A read drives din with the inverse of the word it expects, so that data
    // leaking from din to dout fails every bit.
    function automatic command_t pattern_command(input logic [7:0] step);
        logic [1:0] pattern;
        logic [1:0] phase;
        command_t   command;
        pattern       = 2'(step / 8'd48);
        phase         = 2'((step % 8'd48) / 8'd16);
        command.addr  = step[3:0];
        command.en    = 1'b1;
        command.skew  = 1'b0;
        command.we    = (phase == 2'd0);
        command.speed = (phase == 2'd1);
        command.data  = pattern_word(pattern, step[3:0]);
        if (!command.we)
            command.data = ~command.data;
        command.last  = 1'b0;
        return command;
    endfunction

    // The inverse pattern goes address by address: a write, then a read in
    // one mode and a read in the other. Even addresses read fast first and
    // odd addresses robust first, so that each mode also reads right after a
    // write. A write carries the speed opposite to the read after it, so the
    // speed pin changes at every step.
    function automatic command_t mode_change_command(input logic [7:0] step);
        logic [3:0] address;
        logic [1:0] slot;
        logic       fast_first;
        command_t   command;
        address       = 4'(step / 8'd3);
        slot          = 2'(step % 8'd3);
        fast_first    = !address[0];
        command.addr  = address;
        command.en    = 1'b1;
        command.skew  = 1'b0;
        command.we    = (slot == 2'd0);
        command.speed = (slot == 2'd1) ? fast_first : !fast_first;
        command.data  = pattern_word(2'd1, address);
        if (!command.we)
            command.data = ~command.data;
        command.last  = 1'b0;
        return command;
    endfunction

    // The checkerboard ends with a robust read of row 15, and its complement
    // is in row 14. A fast read of row 14 right after it makes every sense
    // amplifier reverse the decision that it has just made.
    localparam logic [7:0] CHECKERBOARD_STEPS = 8'd48;

    function automatic command_t reversal_command();
        return access(READ, FAST, ON_TIME, 4'd14, pattern_word(2'd0, 4'd14));
    endfunction

    function automatic command_t patterns_command(input logic [7:0] step);
        command_t command;
        if (step < CHECKERBOARD_STEPS)
            command = pattern_command(step);
        else if (step == CHECKERBOARD_STEPS)
            command = reversal_command();
        else
            command = pattern_command(step - 8'd1);
        command.last = (step == 8'd144);
        return command;
    endfunction

    // The first pattern keeps the write-all-then-read order, so that a write
    // that disturbs another row is still caught.
    function automatic command_t corners_command(input logic [7:0] step);
        command_t command;
        if (step < CHECKERBOARD_STEPS)
            command = pattern_command(step);
        else if (step == CHECKERBOARD_STEPS)
            command = reversal_command();
        else
            command = mode_change_command(step - 8'd49);
        command.last = (step == 8'd96);
        return command;
    endfunction

    // Addresses 0 and 15 and their words differ in every bit, so that a read
    // of one after the other is timed. Steps 3 to 10 read them alternately,
    // fast after fast, robust after fast, robust after robust and, at step
    // 10, fast after robust. Steps 2, 12, 15 and 17 read right after a write
    // of another row with the inverse word, so that in every column the
    // bitline that the write pulled low is the one that the read must keep
    // high. Steps 15 and 17 do this on rows 3 and 4, away from the ends of
    // the column. After the idle step 18 the bench delays address, data, we
    // and speed against wl_en (skew). Rows 0 and 2 differ in a1 only.
    function automatic command_t read_command(input logic [7:0] step);
        command_t command;
        case (step)
            8'd0:    command = access(WRITE, ROBUST, ON_TIME, 4'd0,  READ_WORD);
            8'd1:    command = access(WRITE, ROBUST, ON_TIME, 4'd15, ~READ_WORD);
            8'd2:    command = access(READ , FAST  , ON_TIME, 4'd0,  READ_WORD);
            8'd3:    command = access(READ , FAST  , ON_TIME, 4'd15, ~READ_WORD);
            8'd4:    command = access(READ , FAST  , ON_TIME, 4'd0,  READ_WORD);
            8'd5:    command = access(READ , FAST  , ON_TIME, 4'd15, ~READ_WORD);
            8'd6:    command = access(READ , ROBUST, ON_TIME, 4'd0,  READ_WORD);
            8'd7:    command = access(READ , ROBUST, ON_TIME, 4'd15, ~READ_WORD);
            8'd8:    command = access(READ , ROBUST, ON_TIME, 4'd0,  READ_WORD);
            8'd9:    command = access(READ , ROBUST, ON_TIME, 4'd15, ~READ_WORD);
            8'd10:   command = access(READ , FAST  , ON_TIME, 4'd0,  READ_WORD);
            8'd11:   command = access(WRITE, ROBUST, ON_TIME, 4'd15, ~READ_WORD);
            8'd12:   command = access(READ , ROBUST, ON_TIME, 4'd0,  READ_WORD);
            8'd13:   command = access(WRITE, ROBUST, ON_TIME, 4'd3,  READ_WORD);
            8'd14:   command = access(WRITE, ROBUST, ON_TIME, 4'd4,  ~READ_WORD);
            8'd15:   command = access(READ , FAST  , ON_TIME, 4'd3,  READ_WORD);
            8'd16:   command = access(WRITE, ROBUST, ON_TIME, 4'd3,  READ_WORD);
            8'd17:   command = access(READ , ROBUST, ON_TIME, 4'd4,  ~READ_WORD);
            8'd18:   command = '0;
            8'd19:   command = access(WRITE, FAST  , SKEWED , 4'd2,  SKEW_WORD);
            8'd20:   command = access(WRITE, FAST  , SKEWED , 4'd0,  ~SKEW_WORD);
            8'd21:   command = access(READ , FAST  , SKEWED , 4'd2,  SKEW_WORD);
            8'd22:   command = access(WRITE, ROBUST, SKEWED , 4'd2,  SKEW_WORD);
            default: command = access(READ , ROBUST, SKEWED , 4'd0,  ~SKEW_WORD);
        endcase
        command.last = (step == 8'd23);
        return command;
    endfunction

    // Two reads of the preset array and no write, for the model's transistor
    // reference. Reset leaves address 0 latched, so both reads change every
    // address bit, as the model's block timing does.
    function automatic command_t reference_command(input logic [7:0] step);
        command_t command;
        if (step == 8'd0)
            command = access(READ, FAST, ON_TIME, 4'd15, preset_word(1'b1));
        else
            command = access(READ, ROBUST, ON_TIME, 4'd0, preset_word(1'b0));
        command.last = (step == 8'd1);
        return command;
    endfunction

    // First access after power-up. Reset leaves address 0 latched, so address
    // 15 changes every address bit, and the mode stays robust as at boot.
    function automatic command_t power_up_command(input logic [7:0] step);
        command_t command;
        if (step == 8'd0)
            command = access(WRITE, ROBUST, ON_TIME, 4'd15, READ_WORD);
        else
            command = access(READ, ROBUST, ON_TIME, 4'd15, READ_WORD);
        command.last = (step == 8'd1);
        return command;
    endfunction

    function automatic logic known_program(input logic [2:0] select);
        return select <= PROGRAM_POWER_UP;
    endfunction

    function automatic command_t program_command(input logic [2:0] select,
                                                 input logic [7:0] step);
        case (select)
            PROGRAM_PATTERNS:  program_command = patterns_command(step);
            PROGRAM_CORNERS:   program_command = corners_command(step);
            PROGRAM_READ:      program_command = read_command(step);
            PROGRAM_REFERENCE: program_command = reference_command(step);
            PROGRAM_POWER_UP:  program_command = power_up_command(step);
            default:           program_command = '0;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Power-on reset
    // -------------------------------------------------------------------------
    // The sequencer is held in reset from time zero to the first rising edge,
    // where the program select is also sampled.
    logic       rst_n;
    logic       running;
    logic [2:0] program_q;

    initial begin
        rst_n   = 1'b0;
        running = 1'b0;
    end

    always @(posedge clk) begin
        if (!running) begin
            program_q <= program_select;
            rst_n     <= 1'b1;
            running   <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Command issue
    // -------------------------------------------------------------------------
    // Commands are registered here and latched by the sequencer one edge
    // later, and a read is checked at the edge after that.
    logic        en, we, speed;
    logic [3:0]  addr;
    logic [15:0] din;
    logic [7:0]  step;
    logic        issuing;
    command_t    command;
    logic [15:0] shadow [16];

    assign command = program_command(program_q, step);

    always_ff @(posedge clk) begin
        if (!running) begin
            en      <= 1'b0;
            skew    <= 1'b0;
            we      <= 1'b0;
            speed   <= 1'b0;
            addr    <= 4'd0;
            din     <= 16'd0;
            step    <= 8'd0;
            issuing <= 1'b1;
            // Only the reference program reads words that it did not write.
            if (program_select == PROGRAM_REFERENCE)
                for (int word = 0; word < 16; word++)
                    shadow[word] <= preset_word(word[0]);
        end else if (issuing && known_program(program_q)) begin
            en    <= command.en;
            skew  <= command.skew;
            we    <= command.we;
            speed <= command.speed;
            addr  <= command.addr;
            din   <= command.data;
            if (command.en && command.we)
                shadow[command.addr] <= command.data;
            step    <= step + 8'd1;
            issuing <= !command.last;
        end else begin
            en      <= 1'b0;
            issuing <= 1'b0;
        end
    end

    sram_sequencer sequencer (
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

    // -------------------------------------------------------------------------
    // Read checker
    // -------------------------------------------------------------------------
    // The totals are printed at the edge that checks the last read.
    logic        issued_valid, latched_valid;
    logic        read_issued, read_latched;
    logic        skew_issued, skew_latched;
    logic        last_issued, last_latched;
    logic [15:0] expected_issued, expected_latched;
    int unsigned bit_errors, bits_checked, skew_errors, skew_checked;
    int unsigned errors_now, checked_now, skew_errors_now, skew_checked_now;

    always_comb begin
        errors_now       = bit_errors;
        checked_now      = bits_checked;
        skew_errors_now  = skew_errors;
        skew_checked_now = skew_checked;
        if (latched_valid && read_latched && !skew_latched) begin
            errors_now  = errors_now + count_wrong(dout, expected_latched);
            checked_now = checked_now + 16;
        end
        if (latched_valid && read_latched && skew_latched) begin
            skew_errors_now  = skew_errors_now + count_wrong(dout, expected_latched);
            skew_checked_now = skew_checked_now + 16;
        end
    end

    always @(posedge clk) begin
        if (!running) begin
            issued_valid     <= 1'b0;
            latched_valid    <= 1'b0;
            read_issued      <= 1'b0;
            read_latched     <= 1'b0;
            skew_issued      <= 1'b0;
            skew_latched     <= 1'b0;
            last_issued      <= 1'b0;
            last_latched     <= 1'b0;
            expected_issued  <= 16'd0;
            expected_latched <= 16'd0;
            bit_errors       <= 0;
            bits_checked     <= 0;
            skew_errors      <= 0;
            skew_checked     <= 0;
            done             <= 1'b0;
        end else begin
            issued_valid     <= issuing && known_program(program_q);
            read_issued      <= command.en && !command.we;
            skew_issued      <= command.skew;
            last_issued      <= command.last;
            expected_issued  <= shadow[command.addr];
            latched_valid    <= issued_valid;
            read_latched     <= read_issued;
            skew_latched     <= skew_issued;
            last_latched     <= last_issued;
            expected_latched <= expected_issued;

            bit_errors   <= errors_now;
            bits_checked <= checked_now;
            skew_errors  <= skew_errors_now;
            skew_checked <= skew_checked_now;

            if (latched_valid && last_latched) begin
                done <= 1'b1;
                $display("bit_errors = %0d", errors_now);
                $display("bits_checked = %0d", checked_now);
                if (program_q == PROGRAM_READ) begin
                    $display("skew_bit_errors = %0d", skew_errors_now);
                    $display("skew_bits_checked = %0d", skew_checked_now);
                end
                $display("program_done = 1");
            end
        end
    end

    // Compared bit by bit with !== so that an unknown or floating bit counts
    // as wrong in a four-state simulator.
    function automatic int unsigned count_wrong(input logic [15:0] actual,
                                                input logic [15:0] expected);
        int unsigned wrong = 0;
        for (int i = 0; i < 16; i++)
            if (actual[i] !== expected[i])
                wrong++;
        return wrong;
    endfunction

endmodule
