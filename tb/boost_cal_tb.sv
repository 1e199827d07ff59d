// ==========================================================================
// boost_cal_tb.sv       boost_cal against a model of its search
// ==========================================================================
`timescale 1ns / 1ps

module boost_cal_tb;

    // chain model, delays in ps
    localparam int CELLS = 8;
    localparam int PHASE = 45000;

    // clocks of the reset synchroniser before the first search step
    localparam int SYNC = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic [4:0] trim, trim_probe;
    logic       cal_done, cal_out_of_range;

    int failures = 0;
    int seed = 7;
    int base, step, skew;

    // a stuck detector: held_answer < 0 leaves the chain model in charge
    int held_answer = -1;

    boost_cal dut (.clk, .rst_n, .early, .trim, .trim_probe, .cal_done, .cal_out_of_range);

    always #50 clk = ~clk;

    // ----------------------------------------------------------------------
    // chain and phase detector
    // ----------------------------------------------------------------------
    // Half the chain runs on trim and half on trim_probe; skew is the mismatch
    // of the second half, in ps per cell.
    function automatic int chain(input int lead, input int tail);
        return (CELLS / 2) * (base + lead * step) + (CELLS / 2) * (base + skew + tail * step);
    endfunction

    function automatic logic answer(input int lead, input int tail);
        if (held_answer >= 0) return held_answer[0];
        return chain(lead, tail) < PHASE;
    endfunction

    // The chain runs in the phi2 after each edge and the detector answers before the next.
    always @(posedge clk) #20 early <= answer(trim, trim_probe);

    // ----------------------------------------------------------------------
    // reference model
    // ----------------------------------------------------------------------
    function automatic int search_code();
        int code = 16;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (!answer(code, code)) code &= ~(1 << bit_index);
            if (bit_index > 0) code |= 1 << (bit_index - 1);
        end
        return code;
    endfunction

    // nearest code by arithmetic, ties to the lower code
    function automatic int nearest_code();
        int best = 0;
        int best_gap = 1 << 30;
        if (held_answer >= 0) return held_answer ? 31 : 0;
        for (int code = 0; code < 32; code++) begin
            int gap = chain(code, code) - PHASE;
            if (gap < 0) gap = -gap;
            if (gap < best_gap) begin
                best = code;
                best_gap = gap;
            end
        end
        return best;
    endfunction

    // the code is pinned at an end with the detector asking for more
    function automatic logic beyond_range(input int code);
        return (code == 31 && answer(31, 31)) || (code == 0 && !answer(0, 0));
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s (trim %0d, probe %0d, cal_done %b, out of range %b)",
                     $time, what, trim, trim_probe, cal_done, cal_out_of_range);
        end
    endtask

    // ----------------------------------------------------------------------
    // start-up calibration
    // ----------------------------------------------------------------------
    // cal_done rises at clock 8, or at clock 9 when the search ends on code 0
    // with the half-code probe late and code 0 itself is tried.
    task automatic calibrate(input int new_base, input int new_step, input int new_skew);
        int expected_search, expected, done_clock;
        base = new_base;
        step = new_step;
        skew = new_skew;
        expected_search = search_code();
        expected = nearest_code();
        done_clock = (expected_search == 0 && !answer(0, 1)) ? SYNC + 7 : SYNC + 6;

        @(negedge clk) rst_n = 1'b0;
        @(negedge clk);
        check(trim == 5'd16 && trim_probe == 5'd16 && cal_done == 1'b0 && cal_out_of_range == 1'b0, "reset state");
        #30 rst_n = 1'b1;

        for (int clock = 1; clock <= SYNC + 5; clock++) begin
            @(negedge clk);
            check(cal_done == 1'b0, $sformatf("cal_done early at clock %0d", clock));
            check(cal_out_of_range == 1'b0, $sformatf("range flag during the search at clock %0d", clock));
            if (clock <= SYNC) check(trim == 5'd16, "search started before the reset synchroniser");
            if (clock < SYNC + 5) check(trim == trim_probe, "probe moved during the search");
        end
        check(trim == expected_search, $sformatf("search ended on %0d, model %0d", trim, expected_search));
        check(trim_probe == ((trim == 31) ? trim : trim + 1), "nearest-code probe");

        if (done_clock > SYNC + 6) begin
            @(negedge clk);
            check(cal_done == 1'b0 && cal_out_of_range == 1'b0, "cal_done before code 0 was tried");
            check(trim == 5'd0 && trim_probe == 5'd0, "code 0 not tried alone");
        end

        @(negedge clk);
        check(cal_done == 1'b1, $sformatf("cal_done not set at clock %0d", done_clock));
        check(trim == expected, $sformatf("calibrated %0d, nearest %0d", trim, expected));
        check(trim_probe == trim, "probe left after calibration");
        check(cal_out_of_range == beyond_range(expected),
              $sformatf("range flag %b after calibration, model %b", cal_out_of_range, beyond_range(expected)));
    endtask

    // A case with a known answer, so that the model cannot share a fault with
    // the logic.
    task automatic expect_end(input int code, input logic flag, input string what);
        check(cal_done == 1'b1 && trim == code && cal_out_of_range == flag,
              $sformatf("%s: code %0d and range flag %b expected", what, code, flag));
    endtask

    // ----------------------------------------------------------------------
    // tracking
    // ----------------------------------------------------------------------
    // Runs for a number of clocks after a change of the chain, and checks that the
    // code moves by one at most, only on the decision clock, towards the nearest code.
    // The range flag changes on decision clocks only, is high only at an end,
    // and after a settled decision tells whether the detector asks for more.
    task automatic track(input int clocks, input int new_base);
        int last_change = 0;
        int last_flag_change = 0;
        int previous = trim;
        logic previous_flag = cal_out_of_range;
        int expected;
        base = new_base;
        expected = nearest_code();
        for (int clock = 1; clock <= clocks; clock++) begin
            @(negedge clk);
            check(cal_done == 1'b1, "cal_done dropped");
            if (trim != previous) begin
                check(trim == previous + 1 || trim == previous - 1, "code jumped by more than one");
                check(last_change == 0 || clock - last_change >= 16, "two changes within 16 clocks");
                check((trim > previous) == (expected > previous), "moved away from the nearest code");
                check(cal_out_of_range == 1'b0, "range flag set on a move");
                last_change = clock;
            end
            if (cal_out_of_range != previous_flag) begin
                check(last_flag_change == 0 || clock - last_flag_change >= 16, "range flag changed within 16 clocks");
                last_flag_change = clock;
            end
            check(!cal_out_of_range || trim == 0 || trim == 31, "range flag inside the range");
            check(trim_probe == trim || trim_probe == trim + 1 || trim_probe == trim - 1, "probe more than one code away");
            previous = trim;
            previous_flag = cal_out_of_range;
        end
        check(trim == expected, $sformatf("tracked to %0d, nearest %0d", trim, expected));

        // one whole probe cycle on the new chain since the last move
        if (clocks - last_change >= 18)
            check(cal_out_of_range == beyond_range(trim),
                  $sformatf("range flag %b after tracking, model %b", cal_out_of_range, beyond_range(trim)));
    endtask

    initial begin
        // typical chain: 3.375 ns at code 0, 0.18 ns a code
        calibrate(3375, 180, 0);
        expect_end(12, 1'b0, "typical chain");
        track(40, 3375);
        track(80, 3100);
        track(100, 3700);

        // far beyond both ends of the trim range
        calibrate(1000, 180, 0);
        calibrate(100, 100, 0);
        expect_end(31, 1'b1, "fast chain");
        track(40, 100);
        calibrate(9000, 180, 0);
        expect_end(0, 1'b1, "slow chain");
        track(40, 9000);

        // stuck detector, always early then always late
        held_answer = 1;
        calibrate(3375, 180, 0);
        expect_end(31, 1'b1, "detector always early");
        track(40, 3375);
        held_answer = 0;
        calibrate(3375, 180, 0);
        expect_end(0, 1'b1, "detector always late");
        track(40, 3375);
        held_answer = -1;

        // Just inside and just outside each end: the replica at codes 30.7 and
        // 31.03, then at codes 0.3 and -0.03.
        calibrate(99, 180, 0);
        expect_end(31, 1'b0, "inside the upper end");
        calibrate(40, 180, 0);
        expect_end(31, 1'b1, "outside the upper end");
        calibrate(5571, 180, 0);
        expect_end(0, 1'b0, "inside the lower end");
        calibrate(5630, 180, 0);
        expect_end(0, 1'b1, "outside the lower end");

        // drift out of the range and back while tracking
        calibrate(99, 180, 0);
        track(40, 40);
        expect_end(31, 1'b1, "drifted past the upper end");
        track(60, 300);
        expect_end(30, 1'b0, "back from the upper end");
        calibrate(5571, 180, 0);
        track(40, 5630);
        expect_end(0, 1'b1, "drifted past the lower end");
        track(60, 5300);
        expect_end(2, 1'b0, "back from the lower end");

        // random chains, with the second half skewed
        for (int run = 0; run < 40; run++) begin
            calibrate(2500 + $urandom(seed) % 3000, 150 + $urandom % 60, int'($urandom % 101) - 50);
            track(36, base + int'($urandom % 401) - 200);
        end

        $display("check_failures = %0d", failures);
        $finish;
    end

endmodule
