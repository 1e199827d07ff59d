// ==========================================================================
// boost_cal_warm.sv     boost_cal starting in tracking at a given code
// ==========================================================================
`timescale 1ns / 1ns

module boost_cal_warm #(
    parameter int CODE = -1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    output logic [4:0] trim,
    output logic [4:0] trim_probe,
    output logic       cal_done,
    output logic       cal_out_of_range
);

    boost_cal core (.clk, .rst_n, .early, .trim, .trim_probe, .cal_done, .cal_out_of_range);

    // A part calibrated cold keeps its registers as it warms, so the state is
    // held at tracking with the cold code for the first nanosecond, past the
    // first clock edge of the run, and then runs on its own. The reset
    // synchroniser is held released too, because rst_n never falls here.
    initial begin
        if (CODE < 0 || CODE > 31) $fatal(1, "boost_cal_warm: CODE = %0d is no trim code", CODE);

        force core.release_sync       = 2'b11;
        force core.state.phase        = core.TRACK;
        force core.state.mask         = 5'b00001;
        force core.state.trim         = CODE[4:0];
        force core.state.probe        = CODE[4:0];
        force core.state.count        = 4'd0;
        force core.state.early_up     = 1'b0;
        force core.state.done         = 1'b1;
        force core.state.out_of_range = 1'b0;

        #1;
        release core.release_sync;
        release core.state.phase;
        release core.state.mask;
        release core.state.trim;
        release core.state.probe;
        release core.state.count;
        release core.state.early_up;
        release core.state.done;
        release core.state.out_of_range;

        // a field of the state left out above stays unknown
        if ((^{core.state, core.release_sync}) === 1'bx || core.state.trim !== CODE[4:0] || !cal_done)
            $fatal(1, "boost_cal_warm: state %b after release, expected tracking at code %0d", core.state, CODE);
    end

endmodule
