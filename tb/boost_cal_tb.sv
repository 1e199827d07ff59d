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
    logic       cal_done;

    int failures = 0;
    int seed = 7;
    int base, step, skew;

    boost_cal dut (.clk, .rst_n, .early, .trim, .trim_probe, .cal_done);

    always #50 clk = ~clk;

    // ----------------------------------------------------------------------
    // chain and phase detector
    // ----------------------------------------------------------------------
    // Half the chain runs on trim and half on trim_probe; skew is the mismatch
    // of the second half, in ps per cell.
    function automatic int chain(input int lead, input int tail);
        return (CELLS / 2) * (base + lead * step) + (CELLS / 2) * (base + skew + tail * step);
    endfunction

    // The chain runs in the phi2 after each edge and the detector answers before the next.
    always @(posedge clk) #20 early <= chain(trim, trim_probe) < PHASE;

    // ----------------------------------------------------------------------
    // reference model
    // ----------------------------------------------------------------------
    function automatic int search_code();
        int code = 16;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            if (!(chain(code, code) < PHASE)) code &= ~(1 << bit_index);
            if (bit_index > 0) code |= 1 << (bit_index - 1);
        end
        return code;
    endfunction

    // nearest code by arithmetic, ties to the lower code
    function automatic int nearest_code();
        int best = 0;
        int best_gap = 1 << 30;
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

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0t: %s (trim %0d, probe %0d, cal_done %b)", $time, what, trim, trim_probe, cal_done);
        end
    endtask

    // ----------------------------------------------------------------------
    // start-up calibration
    // ----------------------------------------------------------------------
    task automatic calibrate(input int new_base, input int new_step, input int new_skew);
        int expected_search, expected;
        base = new_base;
        step = new_step;
        skew = new_skew;
        expected_search = search_code();
        expected = nearest_code();

        @(negedge clk) rst_n = 1'b0;
        @(negedge clk);
        check(trim == 5'd16 && trim_probe == 5'd16 && cal_done == 1'b0, "reset state");
        #30 rst_n = 1'b1;

        for (int clock = 1; clock <= SYNC + 5; clock++) begin
            @(negedge clk);
            check(cal_done == 1'b0, $sformatf("cal_done early at clock %0d", clock));
            if (clock <= SYNC) check(trim == 5'd16, "search started before the reset synchroniser");
            if (clock < SYNC + 5) check(trim == trim_probe, "probe moved during the search");
        end
        check(trim == expected_search, $sformatf("search ended on %0d, model %0d", trim, expected_search));
        check(trim_probe == ((trim == 31) ? trim : trim + 1), "nearest-code probe");

        @(negedge clk);
        check(cal_done == 1'b1, "cal_done not set at clock 8");
        check(trim == expected, $sformatf("calibrated %0d, nearest %0d", trim, expected));
        check(trim_probe == trim, "probe left after calibration");
    endtask

    // ----------------------------------------------------------------------
    // tracking
    // ----------------------------------------------------------------------
    // Runs for a number of clocks after a change of the chain, and checks that the
    // code moves by one at most, only on the decision clock, towards the nearest code.
    task automatic track(input int clocks, input int new_base);
        int last_change = 0;
        int previous = trim;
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
                last_change = clock;
            end
            check(trim_probe == trim || trim_probe == trim + 1 || trim_probe == trim - 1, "probe more than one code away");
            previous = trim;
        end
        check(trim == expected, $sformatf("tracked to %0d, nearest %0d", trim, expected));
    endtask

    initial begin
        // typical chain: 3.375 ns at code 0, 0.18 ns a code
        calibrate(3375, 180, 0);
        track(40, 3375);
        track(80, 3100);
        track(100, 3700);

        // both ends of the trim range
        calibrate(1000, 180, 0);
        calibrate(9000, 180, 0);
        track(40, 9000);

        // random chains, with the second half skewed
        for (int run = 0; run < 40; run++) begin
            calibrate(2500 + $urandom(seed) % 3000, 150 + $urandom % 60, int'($urandom % 101) - 50);
            track(36, base + int'($urandom % 401) - 200);
        end

        $display("check_failures = %0d", failures);
        $finish;
    end

endmodule
