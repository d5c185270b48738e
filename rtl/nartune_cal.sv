// Amplitude and band search for the Nartune VCO.
// On start, with the bank at code 8 and VTUNE held at 0.6 V by the PLL, the
// tail code is found first by a 5-bit successive approximation on AMP_HIGH,
// keeping each bit while the swing stays under the detector's threshold, and
// is then frozen. The bank code is then set by a 4-bit binary search in which
// each trial counts DIV8 edges over 16 reference cycles and keeps its bit when
// the count reaches 96 (2.4 GHz). The first window waits for the PLL's ready,
// and at the end the code of c and c + 1 whose count lies nearer 96 is chosen,
// with one extra window only when the search falls to code 0.

`timescale 1ns / 1ps

module nartune_cal #(
    parameter int unsigned TARGET = 96,
    parameter int unsigned SETTLE_CYCLES = 2,
    parameter int unsigned WINDOW_CYCLES = 16,
    parameter int unsigned READ_CYCLES = 2,
    parameter int unsigned VTUNE_SETTLE_CYCLES = 2,
    parameter logic [4:0]  TAIL_RESET = 5'd11
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ready,
    input  logic       amp_high,
    output logic [3:0] band,
    output logic [4:0] tail,
    output logic       hold,
    output logic       done,
    output logic [7:0] count
);

    localparam int unsigned WINDOW_OPEN = SETTLE_CYCLES - 1;
    localparam int unsigned WINDOW_CLOSE = WINDOW_OPEN + WINDOW_CYCLES;
    localparam int unsigned TRIAL_LAST = WINDOW_CLOSE + READ_CYCLES;
    localparam logic [3:0] FIRST_TRIAL = 4'd8;
    localparam logic [7:0] TARGET_COUNT = 8'(TARGET);
    localparam int unsigned VTUNE_LAST = (VTUNE_SETTLE_CYCLES > 0) ? VTUNE_SETTLE_CYCLES - 1 : 0;
    localparam logic [4:0] FIRST_TAIL_TRIAL = 5'b10000;

    typedef enum logic [2:0] {
        IDLE,
        VTUNE_SETTLE,
        AMPLITUDE,
        WAIT_READY,
        MEASURE,
        FINISH
    } state_t;

    state_t     state;
    logic [4:0] tick;
    logic [3:0] trial_bit;
    logic [3:0] result;
    logic       last_window;
    logic [7:0] kept_count;
    logic [7:0] rejected_count;
    logic       start_seen;
    logic [1:0] ready_sync;
    logic       window;
    logic       clear;
    logic [4:0] tail_bit;
    logic [4:0] tail_kept;
    logic       amp_decide;

    // DIV8 domain
    logic [1:0] window_sync;
    logic [7:0] edge_count;

    // The counter and its synchroniser are reset from the reference domain by
    // the registered clear. It is released while the window is still low, so
    // the counter flops see no data change near the release.
    always_ff @(posedge clk_div or posedge clear) begin
        if (clear) begin
            window_sync <= 2'b00;
            edge_count  <= 8'd0;
        end else begin
            window_sync <= {window_sync[0], window};
            if (window_sync[1])
                edge_count <= edge_count + 8'd1;
        end
    end

    // reference domain inputs
    // start is taken as synchronous to clk_ref and only edge detected, while
    // ready comes from the PLL and is synchronised.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ready_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            ready_sync <= {ready_sync[0], ready};
            start_seen <= start;
        end
    end

    // trial decision
    // edge_count crosses without a synchroniser. It stops two DIV8 edges after
    // the window closes and is read READ_CYCLES reference cycles later, so it
    // is still when sampled (a false path for timing).
    logic       trial_kept;
    logic [3:0] result_next;
    assign trial_kept  = edge_count >= TARGET_COUNT;
    assign result_next = trial_kept ? band : result;

    // amplitude decision
    // amp_high comes from a comparator latched on clk_ref, so it is used
    // without a synchroniser. It is read on the second edge after a trial is
    // set, which holds the comparator's decision on that trial.
    logic [4:0] tail_kept_next;
    assign tail_kept_next = amp_high ? tail_kept : tail;

    // nearer of c and c + 1
    logic [7:0] kept_distance;
    logic [7:0] rejected_distance;
    logic       take_upper;
    assign kept_distance = (kept_count >= TARGET_COUNT) ? kept_count - TARGET_COUNT
                                                        : TARGET_COUNT - kept_count;
    assign rejected_distance = (rejected_count >= TARGET_COUNT) ? rejected_count - TARGET_COUNT
                                                                : TARGET_COUNT - rejected_count;
    assign take_upper = (result != 4'd15) && (rejected_distance < kept_distance);

    // search sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            tick           <= 5'd0;
            trial_bit      <= 4'd0;
            result         <= 4'd0;
            last_window    <= 1'b0;
            kept_count     <= 8'd0;
            rejected_count <= 8'd0;
            window         <= 1'b0;
            clear          <= 1'b1;
            // rest on the first trial code, so a start does not switch the bank
            band           <= FIRST_TRIAL;
            hold           <= 1'b0;
            done           <= 1'b0;
            count          <= 8'd0;
            tail_bit       <= 5'd0;
            tail_kept      <= 5'd0;
            amp_decide     <= 1'b0;
            tail           <= TAIL_RESET;
        end else if (start && !start_seen) begin
            // The tail keeps its present code while VTUNE settles, so a
            // restart does not step the current before the first trial.
            state          <= VTUNE_SETTLE;
            tick           <= 5'd0;
            trial_bit      <= FIRST_TRIAL;
            result         <= 4'd0;
            last_window    <= 1'b0;
            kept_count     <= 8'd0;
            rejected_count <= 8'd0;
            window         <= 1'b0;
            clear          <= 1'b1;
            band           <= FIRST_TRIAL;
            hold           <= 1'b1;
            done           <= 1'b0;
            count          <= 8'd0;
            tail_bit       <= FIRST_TAIL_TRIAL;
            tail_kept      <= 5'd0;
            amp_decide     <= 1'b0;
        end else begin
            // The clear rises one cycle after each read, so the edge that
            // samples edge_count never sees it change.
            clear <= (state != MEASURE) || (tick == 5'd0);

            case (state)
                IDLE: ;

                VTUNE_SETTLE: begin
                    tick <= tick + 5'd1;
                    if (tick == 5'(VTUNE_LAST)) begin
                        state <= AMPLITUDE;
                        tick  <= 5'd0;
                        tail  <= FIRST_TAIL_TRIAL;
                    end
                end

                // Two reference cycles a bit. The band search goes straight
                // on when ready has already been seen, so the amplitude search
                // only costs time where it outlasts the wait for ready.
                AMPLITUDE: begin
                    amp_decide <= !amp_decide;
                    if (amp_decide) begin
                        tail_kept <= tail_kept_next;
                        if (tail_bit != 5'd1) begin
                            tail_bit <= tail_bit >> 1;
                            tail     <= tail_kept_next | (tail_bit >> 1);
                        end else begin
                            tail_bit <= 5'd0;
                            tail     <= tail_kept_next;
                            if (ready_sync[1])
                                state <= MEASURE;
                            else
                                state <= WAIT_READY;
                        end
                    end
                end

                WAIT_READY:
                    if (ready_sync[1]) begin
                        state <= MEASURE;
                        tick  <= 5'd0;
                    end

                MEASURE: begin
                    tick <= tick + 5'd1;
                    if (tick == 5'(WINDOW_OPEN))
                        window <= 1'b1;
                    if (tick == 5'(WINDOW_CLOSE))
                        window <= 1'b0;

                    if (tick == 5'(TRIAL_LAST)) begin
                        tick  <= 5'd0;
                        count <= edge_count;

                        if (last_window) begin
                            // code 0, counted on its own
                            kept_count <= edge_count;
                            state      <= FINISH;
                        end else begin
                            result <= result_next;
                            if (trial_kept)
                                kept_count <= edge_count;
                            else
                                rejected_count <= edge_count;

                            if (trial_bit != 4'd1) begin
                                trial_bit <= trial_bit >> 1;
                                band      <= result_next | (trial_bit >> 1);
                            end else if (result_next == 4'd0) begin
                                last_window <= 1'b1;
                                band        <= 4'd0;
                            end else begin
                                state <= FINISH;
                            end
                        end
                    end
                end

                FINISH: begin
                    state <= IDLE;
                    band  <= take_upper ? result + 4'd1 : result;
                    count <= take_upper ? rejected_count : kept_count;
                    hold  <= 1'b0;
                    done  <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
