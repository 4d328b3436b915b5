// ============================================================================
// cal_ctrl.sv  trim search of the delay line, and fire gating
// ============================================================================

`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       dec,
    input  logic       late,
    output logic [7:0] trim,
    output logic       cal_done,
    output logic       fire_en
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam logic [7:0] RESET_CODE = 8'd128;

    typedef enum logic [2:0] {
        SEARCH     = 3'd0,
        CHECK_LOW  = 3'd1,
        CHECK_HIGH = 3'd2,
        REREAD     = 3'd3,
        DONE       = 3'd4
    } state_t;

    // Every register moves on the falling edge of ref, where dec has settled
    // for half a period since the tap 0 edge that latched it.

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta, reset_sync_n;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Search and end check
    // ------------------------------------------------------------------------

    state_t     state, state_next;
    logic [2:0] bit_index, bit_index_next;
    logic [1:0] wait_count, wait_count_next;
    logic [1:0] shift_count, shift_count_next;
    logic [7:0] trim_next;
    logic       cal_done_next;

    logic [7:0] bit_mask, kept, trial;
    logic [1:0] trial_wait;
    logic       rail, fast;

    // A line that lags by more than about 1.33 periods raises late, and its
    // dec reads the wrong period, so it counts as slow whatever dec says.
    assign fast     = dec & ~late;
    assign bit_mask = 8'd1 << bit_index;
    assign kept     = fast ? (trim & ~bit_mask) : trim;
    assign trial    = kept | (bit_mask >> 1);
    assign rail     = (kept == 8'd0) || (kept >= 8'd254);

    // A launch keeps a few per cent of the code step before it, so a large
    // trial step is read on a later launch: the 64 LSB step of bit 6 on the
    // third, the 32 and 16 LSB steps of bits 5 and 4 on the second.
    always_comb begin
        case (bit_index)
            3'd7:       trial_wait = 2'd3;
            3'd6, 3'd5: trial_wait = 2'd2;
            default:    trial_wait = 2'd1;
        endcase
    end

    always_comb begin
        state_next       = state;
        bit_index_next   = bit_index;
        wait_count_next  = wait_count;
        shift_count_next = shift_count;
        trim_next        = trim;
        cal_done_next    = cal_done;

        if (wait_count != 2'd0) begin
            wait_count_next = wait_count - 2'd1;
        end else begin
            case (state)
                SEARCH: begin
                    if (bit_index != 3'd0) begin
                        trim_next       = trial;
                        bit_index_next  = bit_index - 3'd1;
                        wait_count_next = trial_wait;
                    end else if (rail) begin
                        trim_next       = RESET_CODE;
                        bit_index_next  = 3'd7;
                        wait_count_next = 2'd3;
                    end else begin
                        trim_next        = kept - 8'd1;
                        state_next       = CHECK_LOW;
                        wait_count_next  = 2'd1;
                        shift_count_next = 2'd0;
                    end
                end

                // c - 1 must read slow on dec itself. A slow reading that
                // comes from late alone would let a detector stuck at fast
                // lock where late turns. A failed read moves c down by one
                // and reads again, since a restart would repeat the same
                // reads, misread on the same settling line, for ever.
                CHECK_LOW: begin
                    if (!(dec || late)) begin
                        trim_next       = trim + 8'd3;
                        state_next      = CHECK_HIGH;
                        wait_count_next = 2'd1;
                    end else if (shift_count == 2'd3 || trim == 8'd0) begin
                        state_next      = SEARCH;
                        trim_next       = RESET_CODE;
                        bit_index_next  = 3'd7;
                        wait_count_next = 2'd3;
                    end else begin
                        trim_next        = trim - 8'd1;
                        wait_count_next  = 2'd1;
                        shift_count_next = shift_count + 2'd1;
                    end
                end

                // c + 2 must read fast; a slow read moves c up by one
                CHECK_HIGH: begin
                    if (fast) begin
                        state_next      = REREAD;
                        trim_next       = trim - 8'd1;
                        wait_count_next = 2'd1;
                    end else if (shift_count == 2'd3 || trim == 8'd255) begin
                        state_next      = SEARCH;
                        trim_next       = RESET_CODE;
                        bit_index_next  = 3'd7;
                        wait_count_next = 2'd3;
                    end else begin
                        trim_next        = trim + 8'd1;
                        wait_count_next  = 2'd1;
                        shift_count_next = shift_count + 2'd1;
                    end
                end

                // c + 1 read again: the last slow code is kept
                REREAD: begin
                    state_next    = DONE;
                    trim_next     = fast ? trim - 8'd1 : trim;
                    cal_done_next = 1'b1;
                end

                default: ;
            endcase
        end
    end

    // The reset code stands from reset, so bit 7 is decided on the first
    // falling edge after the synchroniser lets go.
    always_ff @(negedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state       <= SEARCH;
            bit_index   <= 3'd7;
            wait_count  <= 2'd0;
            shift_count <= 2'd0;
            trim        <= RESET_CODE;
            cal_done    <= 1'b0;
        end else begin
            state       <= state_next;
            bit_index   <= bit_index_next;
            wait_count  <= wait_count_next;
            shift_count <= shift_count_next;
            trim        <= trim_next;
            cal_done    <= cal_done_next;
        end
    end

    // ------------------------------------------------------------------------
    // Fire enable
    // ------------------------------------------------------------------------

    logic en_meta;

    always_ff @(negedge ref_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            en_meta <= 1'b0;
            fire_en <= 1'b0;
        end else begin
            en_meta <= en;
            fire_en <= en_meta & cal_done;
        end
    end

endmodule
