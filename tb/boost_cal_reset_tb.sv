// ==========================================================================
// boost_cal_reset_tb.sv unknown outputs after reset
// ==========================================================================
`timescale 1ns / 1ps

module boost_cal_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       early = 1'bx;
    logic [4:0] trim, trim_probe;
    logic       cal_done, cal_out_of_range;

    int unknowns = 0;

    boost_cal dut (.clk, .rst_n, .early, .trim, .trim_probe, .cal_done, .cal_out_of_range);

    task automatic count_unknowns(input string when);
        // reduction XOR rather than $isunknown, which Icarus gets wrong on a concatenation
        if ((^{trim, trim_probe, cal_done, cal_out_of_range}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %s at %0t: trim %b probe %b cal_done %b out of range %b",
                     when, $time, trim, trim_probe, cal_done, cal_out_of_range);
        end
    endtask

    initial begin
        // power-up with every input unknown and no clock
        #120 rst_n = 1'b0;
        #5 count_unknowns("in reset without a clock");

        // clocks running in reset, early still unknown
        repeat (3) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            count_unknowns("in reset with a clock");
        end

        // release, with early known from here on
        early = 1'b0;
        #20 rst_n = 1'b1;
        repeat (60) begin
            #30 clk = 1'b1;
            #20 early = ~early;
            #50 clk = 1'b0;
            count_unknowns("after release");
        end

        // reset again in the middle of tracking
        #10 rst_n = 1'b0;
        #5 count_unknowns("in a second reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
