`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam real CLOCK_HALF = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       hit = 1'bx;
    logic [4:0] thr_code = 5'bx;
    logic [4:0] thr;
    logic [4:0] trim;
    logic       rst_en;
    logic       done;

    trim_search dut (.*);

    int unknown_outputs = 0;
    int samples = 0;
    int seed = 4099;

    task automatic count_unknown(input string phase);
        logic [11:0] outputs;
        int unknown;
        outputs = {thr, trim, rst_en, done};
        unknown = 0;
        for (int b = 0; b < 12; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                unknown++;
        if (unknown > 0)
            $display("UNKNOWN %s at %0t ns: thr %b trim %b rst_en %b done %b", phase, $time, thr, trim, rst_en, done);
        unknown_outputs += unknown;
        samples++;
    endtask

    task automatic unknown_inputs();
        start = 1'bx;
        hit = 1'bx;
        thr_code = 5'bx;
    endtask

    task automatic random_inputs();
        start = $random(seed);
        hit = $random(seed);
        thr_code = $random(seed);
    endtask

    // the clock starts only after the reset, so the asynchronous path alone clears the flops
    task automatic run_clocks(input int count, input bit random, input string phase);
        repeat (count) begin
            #(CLOCK_HALF);
            clk = 1'b1;
            #1;
            count_unknown(phase);
            #(CLOCK_HALF / 2 - 1);
            if (random)
                random_inputs();
            else
                unknown_inputs();
            #(CLOCK_HALF / 2);
            clk = 1'b0;
            count_unknown(phase);
        end
    endtask

    initial begin
        // power-up with every input unknown
        #10;
        rst_n = 1'b0;
        #1;
        count_unknown("reset, before any clock");
        run_clocks(4, 1'b0, "reset, inputs x");
        run_clocks(4, 1'b1, "reset, inputs random");

        // release and run with random inputs, which start searches
        #(CLOCK_HALF / 3);
        rst_n = 1'b1;
        run_clocks(40, 1'b1, "after reset, inputs random");

        // reset again in the middle of whatever runs, then with unknown inputs
        #(CLOCK_HALF / 3);
        rst_n = 1'b0;
        #1;
        count_unknown("second reset");
        unknown_inputs();
        run_clocks(4, 1'b0, "second reset, inputs x");
        run_clocks(2, 1'b1, "second reset, inputs random");
        #(CLOCK_HALF / 3);
        rst_n = 1'b1;
        run_clocks(20, 1'b1, "after the second reset, inputs random");

        $display("trim_search_reset_tb: %0d samples of 12 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
