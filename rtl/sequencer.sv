// -----------------------------------------------------------------------------
// sequencer.sv: test sequencer for the droop and bootstrap checks
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_en,
    input  logic start,
    output logic freeze,
    output logic short,
    output logic selp,
    output logic seln,
    output logic busy
);

    // ---- Counts and states --------------------------------------------------

    localparam logic [3:0] SAMPLES = 4'd8;
    localparam logic [3:0] EXTRA   = 4'd8;

    typedef enum logic [2:0] {
        IDLE,
        SAMPLE,
        EXTEND,
        SHORT_TRACK,
        SHORT_HOLD,
        HANDOVER
    } state_t;

    typedef enum logic {
        POSITIVE,
        NEGATIVE
    } side_t;

    state_t     state,  state_next;
    side_t      side,   side_next;
    logic [3:0] count,  count_next;
    logic       selected;

    logic       start_meta,   start_sync;
    logic       test_en_meta, test_en_sync;

    // ---- Next state ---------------------------------------------------------

    always_comb begin
        state_next = state;
        side_next  = side;
        count_next = count + 4'd1;

        case (state)
            IDLE: begin
                count_next = '0;
                if (start_sync) begin
                    state_next = SAMPLE;
                    side_next  = POSITIVE;
                end
            end

            // The ninth track of a side is an ordinary one held long.
            SAMPLE: begin
                if (count == SAMPLES) begin
                    state_next = EXTEND;
                    count_next = '0;
                end
            end

            EXTEND: begin
                if (count == EXTRA - 4'd1) begin
                    state_next = SHORT_TRACK;
                    count_next = '0;
                end
            end

            SHORT_TRACK: begin
                state_next = SHORT_HOLD;
                count_next = '0;
            end

            SHORT_HOLD: begin
                if (count == EXTRA - 4'd1) begin
                    count_next = '0;
                    if (side == POSITIVE) begin
                        state_next = HANDOVER;
                        side_next  = NEGATIVE;
                    end else begin
                        state_next = IDLE;
                        side_next  = POSITIVE;
                    end
                end
            end

            // SELP drops while the long hold still has the bus, so SELN waits
            // one period and the two gates never conduct together.
            HANDOVER: begin
                state_next = SAMPLE;
                count_next = '0;
            end

            default: begin
                state_next = IDLE;
                side_next  = POSITIVE;
                count_next = '0;
            end
        endcase

        if (!test_en_sync) begin
            state_next = IDLE;
            side_next  = POSITIVE;
            count_next = '0;
        end
    end

    assign selected = state_next != IDLE && state_next != HANDOVER;

    // ---- Synchronisers -------------------------------------------------------

    // START and TEST_EN come from the tester, asynchronous to CLK. Each passes
    // two flip-flops on the state registers' edge, so a sequence starts two
    // clock periods after START is first sampled.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta   <= 1'b0;
            start_sync   <= 1'b0;
            test_en_meta <= 1'b0;
            test_en_sync <= 1'b0;
        end else begin
            start_meta   <= start;
            start_sync   <= start_meta;
            test_en_meta <= test_en;
            test_en_sync <= test_en_meta;
        end
    end

    // ---- Registers on the falling edge --------------------------------------

    // Decode the outputs from the next state and register them, so the analog
    // core never sees a glitch while the state bits settle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            side   <= POSITIVE;
            count  <= '0;
            freeze <= 1'b0;
            short  <= 1'b0;
            selp   <= 1'b0;
            seln   <= 1'b0;
            busy   <= 1'b0;
        end else begin
            state  <= state_next;
            side   <= side_next;
            count  <= count_next;
            freeze <= state_next == EXTEND || state_next == SHORT_HOLD;
            short  <= state_next == SHORT_TRACK;
            selp   <= selected && side_next == POSITIVE;
            seln   <= selected && side_next == NEGATIVE;
            busy   <= state_next != IDLE;
        end
    end

endmodule
