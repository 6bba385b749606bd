`timescale 1ns / 1ps

module trim_search_tb;

    localparam real CLOCK_HALF     = 50.0;
    localparam int  THR_LSB_UV     = 3000;
    localparam int  TRIM_LSB_UV    = 1000;
    localparam int  HYSTERESIS_UV  = 1000;
    // the channel answers a code change within this time after the clock edge
    localparam int  RESPONSE_NS    = 20;
    // 0.1 fC at 3 mV/fC, the decision noise of the trimmed-spread budget
    localparam int  NOISE_UV       = 300;
    localparam int  STEPS          = 5;
    localparam int  SETTLE         = 4;
    localparam int  SAMPLES        = 8;
    localparam int  STEP_CLOCKS    = 1 + SETTLE + SAMPLES;
    localparam int  MAJORITY       = 5;
    localparam int  START_LATENCY  = 3;
    localparam int  DONE_AFTER     = STEPS * STEP_CLOCKS + 1 + SETTLE;
    localparam int  RECORD         = 65536;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'b0;
    logic       hit = 1'b0;
    logic [4:0] thr_code = 5'd0;
    logic [4:0] thr;
    logic [4:0] trim;
    logic       rst_en;
    logic       done;

    trim_search dut (.*);

    always #(CLOCK_HALF) clk = ~clk;

    int failures = 0;
    int checks = 0;
    int searches = 0;
    string context_text = "start-up";

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s", context_text, what);
        end
    endtask

    // outputs after every clock edge
    int         cycle = 0;
    logic [4:0] thr_at    [RECORD];
    logic [4:0] trim_at   [RECORD];
    logic       rst_en_at [RECORD];
    logic       done_at   [RECORD];

    always @(posedge clk) begin
        cycle++;
        #1;
        thr_at[cycle]    = thr;
        trim_at[cycle]   = trim;
        rst_en_at[cycle] = rst_en;
        done_at[cycle]   = done;
    end

    // channel model
    int         offset_uv = 0;
    int         noise_uv = 0;
    int         noise_seed = 20261;
    bit         directed = 1'b0;
    int         search_start = -1;
    logic [7:0] pattern [STEPS];

    function automatic int margin_uv(input logic [4:0] threshold, input logic [4:0] trim_code);
        return offset_uv - int'(threshold) * THR_LSB_UV - (int'(trim_code) - 16) * TRIM_LSB_UV;
    endfunction

    always @(posedge clk) begin
        int level;
        int position;
        int step;
        #(RESPONSE_NS);
        if (!directed) begin
            level = margin_uv(thr, trim);
            if (noise_uv > 0)
                level += $dist_normal(noise_seed, 0, noise_uv);
            if (!hit && level > HYSTERESIS_UV / 2)
                hit = 1'b1;
            else if (hit && level < -HYSTERESIS_UV / 2)
                hit = 1'b0;
        end else begin
            // the synchroniser's two clocks overlap the settle wait, so the counted levels are
            // those taken at edges 4 to 11 after the preset. Outside that window hit is held
            // opposite to the majority, so a window that slips by a clock changes the kept bit.
            position = search_start < 0 ? 0 : cycle + 1 - search_start;
            step = position / STEP_CLOCKS;
            position = position % STEP_CLOCKS;
            if (step >= STEPS)
                hit = 1'b0;
            else if (position >= SETTLE && position < SETTLE + SAMPLES)
                hit = pattern[step][SAMPLES - 1 - (position - SETTLE)];
            else
                hit = $countones(pattern[step]) < MAJORITY;
        end
    end

    // expected results
    function automatic logic [4:0] noiseless_trim(input int offset);
        logic [4:0] result = 5'd0;
        for (int code = 0; code < 32; code++)
            if (offset - (code - 16) * TRIM_LSB_UV > HYSTERESIS_UV / 2)
                result = 5'(code);
        return result;
    endfunction

    function automatic logic [4:0] directed_trim();
        logic [4:0] result = 5'd0;
        for (int step = 0; step < STEPS; step++)
            result[STEPS - 1 - step] = $countones(pattern[step]) >= MAJORITY;
        return result;
    endfunction

    function automatic logic [4:0] restore_preset(input logic [4:0] code);
        return code > 5'd28 ? 5'd31 : code + 5'd3;
    endfunction

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // the recorded sequence of one search, from its first preset to done
    task automatic check_sequence(input int first, input logic [4:0] code, input logic [4:0] result);
        int edge_at;
        logic [4:0] decided;

        check(rst_en_at[first - 1] === 1'b1, "rst_en low before the search");
        check(thr_at[first - 1] === code, $sformatf("thr %0d before the search, code %0d", thr_at[first - 1], code));

        for (int c = first; c < first + DONE_AFTER; c++) begin
            check(rst_en_at[c] === 1'b0, $sformatf("rst_en %b at clock %0d of the search", rst_en_at[c], c - first));
            check(done_at[c] === 1'b0, $sformatf("done %b at clock %0d of the search", done_at[c], c - first));
        end

        for (int step = 0; step < STEPS; step++) begin
            edge_at = first + step * STEP_CLOCKS;
            check(thr_at[edge_at] === 5'd3, $sformatf("step %0d: thr %0d at the preset, not 3", step, thr_at[edge_at]));
            for (int c = edge_at + 1; c < edge_at + STEP_CLOCKS; c++)
                check(thr_at[c] === 5'd0, $sformatf("step %0d: thr %0d at clock %0d after the preset", step, thr_at[c], c - edge_at));
            for (int c = edge_at + 1; c < edge_at + STEP_CLOCKS; c++)
                check(trim_at[c] === trim_at[edge_at], $sformatf("step %0d: trim moved within the step", step));

            // trial bit set, lower bits clear, higher bits as finally decided
            decided = trim_at[edge_at];
            for (int b = 0; b < 5; b++) begin
                if (b == STEPS - 1 - step)
                    check(decided[b] === 1'b1, $sformatf("step %0d: trial bit %0d not set (trim %b)", step, b, decided));
                else if (b < STEPS - 1 - step)
                    check(decided[b] === 1'b0, $sformatf("step %0d: bit %0d set below the trial bit (trim %b)", step, b, decided));
                else
                    check(decided[b] === result[b], $sformatf("step %0d: bit %0d is not the decided one (trim %b, result %b)", step, b, decided, result));
            end
        end

        edge_at = first + STEPS * STEP_CLOCKS;
        check(thr_at[edge_at] === restore_preset(code),
              $sformatf("final preset thr %0d, expected %0d", thr_at[edge_at], restore_preset(code)));
        for (int c = edge_at + 1; c <= edge_at + SETTLE; c++)
            check(thr_at[c] === code, $sformatf("thr %0d while settling at the restored code %0d", thr_at[c], code));

        edge_at = first + DONE_AFTER;
        check(done_at[edge_at] === 1'b1, "done not asserted SETTLE clocks after the restored code");
        check(rst_en_at[edge_at] === 1'b1, "rst_en not raised with done");
        check(thr_at[edge_at] === code, $sformatf("thr %0d at done, code %0d", thr_at[edge_at], code));
        check(trim_at[edge_at] === result, $sformatf("trim %0d at done, search result %0d", trim_at[edge_at], result));
    endtask

    // one search; the result is in trim when it returns, start is left high
    task automatic search(input logic [4:0] code, output logic [4:0] result, output bit finished);
        int raised_at;
        int first;

        searches++;
        finished = 1'b0;
        search_start = -1;
        thr_code = code;
        clocks(3);

        #(CLOCK_HALF - 2);
        start = 1'b1;
        raised_at = cycle;

        first = -1;
        repeat (START_LATENCY + 3) begin
            clocks(1);
            if (first < 0 && rst_en === 1'b0) begin
                first = cycle;
                search_start = first;
            end
        end
        check(first == raised_at + START_LATENCY,
              $sformatf("search began %0d clocks after start, expected %0d", first - raised_at, START_LATENCY));
        if (first < 0)
            return;

        while (done !== 1'b1 && cycle < first + 4 * DONE_AFTER)
            clocks(1);
        check(done === 1'b1, "done never asserted");
        if (done !== 1'b1)
            return;
        check(cycle == first + DONE_AFTER, $sformatf("done %0d clocks after the first preset, expected %0d", cycle - first, DONE_AFTER));

        result = trim;
        check_sequence(first, code, result);

        // idle: outputs hold while start stays high, and thr follows the user's code
        clocks(4);
        check(done === 1'b1 && rst_en === 1'b1 && trim === result, "outputs moved after done with start still high");
        thr_code = ~code;
        clocks(1);
        check(thr === ~code, $sformatf("thr %0d in idle, code %0d", thr, ~code));
        thr_code = code;
        clocks(1);
        start = 1'b0;
        finished = 1'b1;
    endtask

    task automatic offset_search(input int offset, input int noise, input logic [4:0] code);
        logic [4:0] result;
        logic [4:0] expected;
        bit finished;
        int miss;

        offset_uv = offset;
        noise_uv = noise;
        directed = 1'b0;
        context_text = $sformatf("search %0d (offset %0d uV, noise %0d uV, code %0d)", searches + 1, offset, noise, code);
        search(code, result, finished);
        if (!finished)
            return;

        expected = noiseless_trim(offset);
        miss = int'(result) - int'(expected);
        if (noise == 0)
            check(miss == 0, $sformatf("trim %0d, expected %0d", result, expected));
        else
            check(miss >= -1 && miss <= 1, $sformatf("trim %0d, noiseless %0d", result, expected));

        // past both ends of the trim range
        if (offset > 16 * TRIM_LSB_UV + HYSTERESIS_UV)
            check(result === 5'd31, $sformatf("trim %0d above the range, not 31", result));
        if (offset < -16 * TRIM_LSB_UV)
            check(result === 5'd0, $sformatf("trim %0d below the range, not 0", result));
    endtask

    task automatic directed_search(input logic [7:0] p4, input logic [7:0] p3, input logic [7:0] p2,
                                   input logic [7:0] p1, input logic [7:0] p0, input logic [4:0] code);
        logic [4:0] result;
        bit finished;

        pattern[0] = p4;
        pattern[1] = p3;
        pattern[2] = p2;
        pattern[3] = p1;
        pattern[4] = p0;
        directed = 1'b1;
        context_text = $sformatf("directed search %0d (samples %b %b %b %b %b)", searches + 1, p4, p3, p2, p1, p0);
        search(code, result, finished);
        if (finished)
            check(result === directed_trim(), $sformatf("trim %b, expected %b", result, directed_trim()));
        directed = 1'b0;
        hit = 1'b0;
    endtask

    // outputs take their reset values at once, before any clock
    task automatic apply_reset(input int held);
        rst_n = 1'b0;
        #1;
        check(thr === 5'd31 && trim === 5'd16 && rst_en === 1'b0 && done === 1'b0,
              $sformatf("outputs in reset: thr %0d trim %0d rst_en %b done %b", thr, trim, rst_en, done));
        clocks(held);
        #20;
        rst_n = 1'b1;
        clocks(2);
    endtask

    // a reset in the middle of a search returns every output to its reset value at once
    task automatic reset_during_search();
        offset_uv = 0;
        noise_uv = 0;
        context_text = "reset during a search";
        thr_code = 5'd9;
        clocks(3);
        #(CLOCK_HALF - 2);
        start = 1'b1;
        clocks(START_LATENCY + 20);
        start = 1'b0;
        check(rst_en === 1'b0 && done === 1'b0, "no search running before the reset");
        #30;
        apply_reset(2);
        check(thr === 5'd9 && trim === 5'd16 && rst_en === 1'b1 && done === 1'b0,
              $sformatf("outputs after the reset: thr %0d trim %0d rst_en %b done %b", thr, trim, rst_en, done));
    endtask

    localparam logic [7:0] FOUR_A  = 8'b0110_1100;
    localparam logic [7:0] FOUR_B  = 8'b0111_1000;
    localparam logic [7:0] FOUR_C  = 8'b0001_1110;
    localparam logic [7:0] FIVE_A  = 8'b1001_1101;
    localparam logic [7:0] FIVE_B  = 8'b1100_0111;
    localparam logic [7:0] FIVE_C  = 8'b1111_0001;
    localparam logic [7:0] NONE    = 8'b0000_0000;
    localparam logic [7:0] ALL     = 8'b1111_1111;
    localparam logic [7:0] THREE   = 8'b0101_0100;
    localparam logic [7:0] SIX     = 8'b1101_1011;

    initial begin
        int sweep;

        // reset values
        #1;
        apply_reset(3);
        check(rst_en === 1'b1 && done === 1'b0 && trim === 5'd16, "idle outputs after reset");

        // noiseless channels across the trim range and past both ends
        sweep = 0;
        for (int offset = -24000; offset <= 24000; offset += 250) begin
            offset_search(offset, 0, 5'(sweep));
            sweep++;
        end

        // the same with decision noise
        for (int offset = -24000; offset <= 24000; offset += 500) begin
            offset_search(offset, NOISE_UV, 5'(31 - sweep));
            sweep++;
        end

        // four and five of eight samples high, each bit both ways
        directed_search(FOUR_A, FIVE_A, FOUR_B, FIVE_B, FOUR_C, 5'd1);
        directed_search(FIVE_C, FOUR_C, FIVE_A, FOUR_A, FIVE_B, 5'd30);
        directed_search(FOUR_B, FOUR_A, FOUR_C, FOUR_B, FOUR_A, 5'd12);
        directed_search(FIVE_B, FIVE_C, FIVE_A, FIVE_C, FIVE_B, 5'd29);
        directed_search(ALL, NONE, SIX, THREE, FIVE_A, 5'd28);

        reset_during_search();
        offset_search(2300, 0, 5'd4);
        offset_search(-7800, 0, 5'd31);

        $display("trim_search_tb: %0d searches, %0d checks", searches, checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // a hang must not pass as a run
    initial begin
        #(20_000_000);
        $display("trim_search_tb: timed out");
        $finish(0);
    end

endmodule
