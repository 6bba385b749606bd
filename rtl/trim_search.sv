`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    input  logic [4:0] thr_code,
    output logic [4:0] thr,
    output logic [4:0] trim,
    output logic       rst_en,
    output logic       done
);

    localparam logic [4:0] TRIM_CENTRE = 5'd16;
    localparam logic [4:0] PRESET_STEP = 5'd3;
    // out of reset the channel stays quiet at full-scale threshold until the first clock
    localparam logic [4:0] QUIET_CODE  = 5'd31;
    // the synchroniser takes one of the settling clocks, so the first sample counted is hit
    // three clocks after the threshold steps back from the preset code
    localparam logic [3:0] SETTLE      = 4'd4;
    localparam logic [3:0] SAMPLES     = 4'd8;
    localparam logic [3:0] MAJORITY    = 4'd5;

    typedef enum logic [2:0] {
        IDLE,
        PRESET,
        SETTLE_WAIT,
        SAMPLE,
        RESTORE,
        FINAL_WAIT
    } state_t;

    state_t     state;
    logic [2:0] bit_index;
    logic [3:0] count;
    logic [3:0] ones;
    logic       hit_meta;
    logic       hit_sync;
    logic       start_meta;
    logic       start_sync;
    logic       start_seen;
    logic [5:0] preset_sum;
    logic [4:0] preset_code;

    // final preset above the restored code, saturated at full scale
    assign preset_sum  = {1'b0, thr_code} + {1'b0, PRESET_STEP};
    assign preset_code = preset_sum[5] ? 5'd31 : preset_sum[4:0];

    // two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta   <= 1'b0;
            hit_sync   <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_seen <= 1'b0;
        end else begin
            hit_meta   <= hit;
            hit_sync   <= hit_meta;
            start_meta <= start;
            start_sync <= start_meta;
            start_seen <= start_sync;
        end
    end

    // search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            bit_index <= 3'd4;
            count     <= 4'd0;
            ones      <= 4'd0;
            thr       <= QUIET_CODE;
            trim      <= TRIM_CENTRE;
            rst_en    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    thr    <= thr_code;
                    rst_en <= 1'b1;
                    if (start_sync && !start_seen) begin
                        rst_en    <= 1'b0;
                        done      <= 1'b0;
                        bit_index <= 3'd4;
                        trim      <= 5'b10000;
                        thr       <= PRESET_STEP;
                        state     <= PRESET;
                    end
                end

                PRESET: begin
                    thr   <= 5'd0;
                    count <= 4'd0;
                    state <= SETTLE_WAIT;
                end

                SETTLE_WAIT: begin
                    count <= count + 4'd1;
                    if (count == SETTLE - 4'd1) begin
                        count <= 4'd0;
                        ones  <= 4'd0;
                        state <= SAMPLE;
                    end
                end

                SAMPLE: begin
                    ones  <= ones + {3'd0, hit_sync};
                    count <= count + 4'd1;
                    if (count == SAMPLES - 4'd1) begin
                        // a firing channel sits above its baseline, so it keeps the bit
                        if (ones + {3'd0, hit_sync} < MAJORITY)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            thr   <= preset_code;
                            state <= RESTORE;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            thr       <= PRESET_STEP;
                            state     <= PRESET;
                        end
                    end
                end

                RESTORE: begin
                    thr   <= thr_code;
                    count <= 4'd0;
                    state <= FINAL_WAIT;
                end

                FINAL_WAIT: begin
                    count <= count + 4'd1;
                    if (count == SETTLE - 4'd1) begin
                        rst_en <= 1'b1;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
