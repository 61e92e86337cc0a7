// Band-select logic of the brisktank VCO, which counts the divided LO against the reference clock.
`timescale 1ns / 1ps

module vco_bandsel (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       div,
    output logic [2:0] code,
    output logic       done,
    output logic       no_cover
);

    // COUNT SETTINGS
    // At 40 MHz a window of 512 cycles is 12.8 us, so one count is 1.25 MHz of LO (div is f/16).
    localparam int WINDOW = 512;            // reference cycles a count
    localparam int SETTLE = 40;             // reference cycles from a code change to the window
    localparam int THRESHOLD = 1916;        // 2.395 GHz / 16 over the window
    localparam int FLOOR = 1280;            // 1.6 GHz / 16 over the window, far under every code
    localparam int COUNT_BITS = 12;         // a window holds at most 4095 div edges (5.1 GHz of LO)
    localparam int TIMER_BITS = $clog2(WINDOW);

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    // RESET SYNCHRONISERS
    // Reset is asserted at once in both domains and released on each domain's own clock.
    logic [1:0] ref_reset;
    logic [1:0] div_reset;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            ref_reset <= 2'b00;
        else
            ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge div or negedge rst_n)
        if (!rst_n)
            div_reset <= 2'b00;
        else
            div_reset <= {div_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];
    assign div_rst_n = div_reset[1];

    // DIVIDED LO COUNTER
    // The count leaves its domain in Gray code from a register, so the reference side sees at most one bit
    // in motion and reads either the old or the new count.
    logic [COUNT_BITS-1:0] div_count;
    logic [COUNT_BITS-1:0] div_gray;
    logic [COUNT_BITS-1:0] div_next;

    assign div_next = div_count + 1'b1;

    always_ff @(posedge div or negedge div_rst_n)
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_next;
            div_gray  <= div_next ^ (div_next >> 1);
        end

    // CROSSING TO THE REFERENCE
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;
    logic [COUNT_BITS-1:0] count_now;
    logic [1:0]            start_sync;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            start_sync <= '0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            start_sync <= {start_sync[0], start};
        end

    for (genvar index = 0; index < COUNT_BITS; index++) begin : gray_to_binary
        assign count_now[index] = ^gray_sync[COUNT_BITS-1:index];
    end

    // SEARCH
    // Each trial applies the result plus the trial bit less one, waits SETTLE cycles and counts for WINDOW
    // cycles. A count above THRESHOLD means that code runs faster than 2.395 GHz, so the trial bit is added to
    // the result. When all three trials run too fast, code 7 is counted as well, and that count sets no_cover.
    // A count under FLOOR can only come from a dead or missing LO, and it sets no_cover too.
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            trial_bit;     // zero while code 7 is counted
    logic [2:0]            result;
    logic [COUNT_BITS-1:0] first_count;
    logic                  armed;         // start seen low in IDLE since the last search began
    logic                  slow_seen;     // an earlier trial of this search counted under FLOOR
    logic [COUNT_BITS-1:0] counted;
    logic                  too_fast;
    logic                  too_slow;
    logic                  any_slow;
    logic [2:0]            next_result;

    assign counted     = count_now - first_count;
    assign too_fast    = counted > COUNT_BITS'(THRESHOLD);
    assign too_slow    = counted < COUNT_BITS'(FLOOR);
    assign any_slow    = slow_seen | too_slow;
    assign next_result = too_fast ? (result | trial_bit) : result;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            trial_bit   <= '0;
            result      <= '0;
            first_count <= '0;
            armed       <= 1'b1;
            slow_seen   <= 1'b0;
            code        <= '0;
            done        <= 1'b0;
            no_cover    <= 1'b0;
        end else begin
            case (state)
                // A search needs start seen low here since the last one began, so a start still high from
                // that search, or raised again while it ran, begins none
                IDLE:
                    if (!start_sync[1])
                        armed <= 1'b1;
                    else if (armed) begin
                        state     <= SETTLING;
                        timer     <= TIMER_BITS'(SETTLE - 1);
                        trial_bit <= 3'b100;
                        result    <= '0;
                        armed     <= 1'b0;
                        slow_seen <= 1'b0;
                        code      <= 3'b011;
                        done      <= 1'b0;
                        no_cover  <= 1'b0;
                    end

                SETTLING:
                    if (timer == 0) begin
                        state       <= COUNTING;
                        timer       <= TIMER_BITS'(WINDOW - 1);
                        first_count <= count_now;
                    end else
                        timer <= timer - 1'b1;

                COUNTING:
                    if (timer != 0)
                        timer <= timer - 1'b1;
                    else if (trial_bit == 3'b000) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        if (too_fast || any_slow)
                            no_cover <= 1'b1;
                    end else if (trial_bit == 3'b001 && next_result != 3'b111) begin
                        state  <= IDLE;
                        result <= next_result;
                        code   <= next_result;
                        done   <= 1'b1;
                        if (any_slow)
                            no_cover <= 1'b1;
                    end else begin
                        state     <= SETTLING;
                        timer     <= TIMER_BITS'(SETTLE - 1);
                        trial_bit <= trial_bit >> 1;
                        result    <= next_result;
                        slow_seen <= any_slow;
                        code      <= next_result | ((trial_bit >> 1) - 1'b1);
                    end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
