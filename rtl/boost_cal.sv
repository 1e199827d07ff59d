// ==========================================================================
// boost_cal.sv          trim search and tracking of the boost timer
// ==========================================================================
`timescale 1ns / 1ns

module boost_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    output logic [4:0] trim,
    output logic [4:0] trim_probe,
    output logic       cal_done,
    output logic       cal_out_of_range
);

    // trim drives the cells up to N/2, which hold tap k; trim_probe drives the
    // rest of the chain. A probe of trim_probe = trim +- 1 puts the chain end half
    // a code away, so one early/late answer tells which code is nearest without
    // touching the boost pulse.

    typedef enum logic [1:0] {SEARCH, NEAREST, BOTTOM, TRACK} phase_t;

    typedef struct packed {
        phase_t     phase;
        logic [4:0] mask;
        logic [4:0] trim;
        logic [4:0] probe;
        logic [3:0] count;
        logic       early_up;
        logic       done;
        logic       out_of_range;
    } state_t;

    // tracking period of 16 clocks, the counter wraps
    localparam logic [4:0] TOP        = 5'd31;
    localparam logic [3:0] PROBE_UP   = 4'd13;
    localparam logic [3:0] PROBE_DOWN = 4'd14;
    localparam logic [3:0] DECIDE     = 4'd15;

    // phase, mask, trim, probe, count, early_up, done, out_of_range
    localparam state_t START = {SEARCH, 5'b10000, 5'b10000, 5'b10000, 4'd0, 1'b0, 1'b0, 1'b0};

    // ----------------------------------------------------------------------
    // one clock of the calibration, for a given answer of the phase detector
    // ----------------------------------------------------------------------
    // Only an answer of the whole chain at code 0 or 31 (trim_probe equal to
    // trim) can set the range flag. A probe half a code inside an end never does.
    function automatic state_t advance(input state_t now, input logic answer);
        state_t     next;
        logic [4:0] kept;
        logic       vote_up;
        logic       vote_down;

        next      = now;
        kept      = answer ? now.trim : (now.trim & ~now.mask);
        vote_up   = (now.trim != TOP) && now.early_up;
        vote_down = (now.trim != 5'd0) && !answer;

        case (now.phase)

            // one bit a clock, most significant first
            SEARCH: begin
                if (now.mask == 5'b00001) begin
                    next.trim  = kept;
                    next.probe = (kept == TOP) ? kept : kept + 5'd1;
                    next.phase = NEAREST;
                end else begin
                    next.trim  = kept | (now.mask >> 1);
                    next.probe = kept | (now.mask >> 1);
                    next.mask  = now.mask >> 1;
                end
            end

            // half a code above: still early means the upper code is nearer
            NEAREST: begin
                if (now.trim != TOP && answer) next.trim = now.trim + 5'd1;
                next.probe = next.trim;
                next.count = 4'd0;
                if (now.trim == 5'd0 && !answer) begin
                    next.phase = BOTTOM;
                end else begin
                    next.out_of_range = (now.trim == TOP) && answer;
                    next.done         = 1'b1;
                    next.phase        = TRACK;
                end
            end

            // Code 0 itself was never tried by the search, so the whole chain
            // runs once at code 0 before cal_done, which then rises at clock 9.
            BOTTOM: begin
                next.out_of_range = !answer;
                next.done         = 1'b1;
                next.phase        = TRACK;
            end

            // one probe up and one down every 16 clocks, one code at most
            TRACK: begin
                next.count = now.count + 4'd1;
                case (now.count)
                    PROBE_UP: next.probe = (now.trim == TOP) ? now.trim : now.trim + 5'd1;
                    PROBE_DOWN: begin
                        next.early_up = answer;
                        next.probe    = (now.trim == 5'd0) ? now.trim : now.trim - 5'd1;
                    end
                    DECIDE: begin
                        if (vote_up && !vote_down) next.trim = now.trim + 5'd1;
                        else if (vote_down && !vote_up) next.trim = now.trim - 5'd1;
                        next.probe = next.trim;

                        // at an end both probes are the whole chain at that code
                        next.out_of_range = (now.trim == TOP && next.trim == TOP && now.early_up)
                                         || (now.trim == 5'd0 && next.trim == 5'd0 && !answer);
                    end
                    default: ;
                endcase
            end

            default: next = START;
        endcase
        advance = next;
    endfunction

    // ----------------------------------------------------------------------
    // registers
    // ----------------------------------------------------------------------
    // early arrives 2.5 ns before the clock, so both successors are formed from
    // the state alone and early only selects between them.
    state_t state, if_early, if_late;
    assign if_early = advance(state, 1'b1);
    assign if_late  = advance(state, 1'b0);

    // reset: asserted at once, released on the second clock
    logic [1:0] release_sync;
    logic       run_n;
    assign run_n = release_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) state <= START;
        else        state <= early ? if_early : if_late;
    end

    assign trim       = state.trim;
    assign trim_probe = state.probe;
    assign cal_done   = state.done;

    assign cal_out_of_range = state.out_of_range;

endmodule
