// dhomax calibration sequencer, 1.2 V domain
//
// After reset, once BIAS_OK has been high for ten clocks (two to synchronise it,
// eight for the bias lines to settle), we trim each input in turn: the input
// under trim is switched to VREFL and the others to VREFH, then a six-step
// successive-approximation search runs on its signed trim, once straight and
// once with the comparator inputs exchanged. The two results are averaged with
// rounding, so the comparator offset cancels, and CAL_DONE rises two clocks
// after the inputs return to their pins. A fall of BIAS_OK at any time clears
// the trims and starts over.

`timescale 1ns / 1ps

module dhomax_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp_out,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [5:0] trim3,
    output logic [5:0] trim4,
    output logic       cal,
    output logic [3:0] calsel,
    output logic       cmp_en,
    output logic       cmp_swap,
    output logic       cal_done
);

    // The trim DACs' bias lines are still coming up when BIAS_OK rises, and a
    // search started then reads their unbalanced current as offset. We give
    // them eight clocks before CAL.
    localparam int BIAS_SETTLE_CYCLES = 8;
    localparam int HANDOVER_CYCLES = 2;
    localparam int SETTLE_CYCLES = 2;

    typedef enum logic [2:0] {
        WAIT,
        HANDOVER,
        SEARCH,
        SETTLE,
        DONE
    } state_t;

    state_t state;

    // BIAS_OK comes from the analog side with no relation to the clock
    logic bias_meta, bias_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_meta <= 1'b0;
            bias_sync <= 1'b0;
        end else begin
            bias_meta <= bias_ok;
            bias_sync <= bias_meta;
        end
    end

    logic [1:0] index;          // input under trim
    logic [2:0] count;          // handover and settle cycles, or the bit under test
    logic       second;         // second search, comparator inputs exchanged
    logic [5:0] trial;          // offset-binary code under test, trim = trial - 32
    logic [5:0] first_result;
    logic signed [5:0] code [4];

    // A comparator decision of 1 means OUT was above VREFL, so the trial is too
    // high. In the second search the inputs are exchanged and the decision inverts.
    logic too_high;
    assign too_high = cmp_out ^ second;

    logic [5:0] decided;
    logic [5:0] next_trial;

    always_comb begin
        decided = trial;
        if (too_high) decided[count] = 1'b0;
        next_trial = decided | (6'b000001 << (count - 3'd1));
    end

    // rounded mean of the two searches, clipped to a sign and five bits
    logic signed [6:0] sum;
    logic signed [6:0] mean;
    logic signed [5:0] clipped;

    always_comb begin
        sum = $signed({1'b0, first_result}) + $signed({1'b0, decided}) - 7'sd64 + 7'sd1;
        mean = sum >>> 1;
        clipped = (mean < -7'sd31) ? -6'sd31 : 6'(mean);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            index <= '0;
            count <= '0;
            second <= 1'b0;
            trial <= 6'd32;
            first_result <= 6'd32;
            for (int i = 0; i < 4; i++) code[i] <= '0;
            cal <= 1'b0;
            calsel <= '0;
            cmp_en <= 1'b0;
            cmp_swap <= 1'b0;
            cal_done <= 1'b0;
        end else if (!bias_sync) begin
            state <= WAIT;
            index <= '0;
            count <= '0;
            second <= 1'b0;
            trial <= 6'd32;
            for (int i = 0; i < 4; i++) code[i] <= '0;
            cal <= 1'b0;
            calsel <= '0;
            cmp_en <= 1'b0;
            cmp_swap <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == 3'(BIAS_SETTLE_CYCLES - 1)) begin
                        state <= HANDOVER;
                        index <= '0;
                        count <= '0;
                        cal <= 1'b1;
                        calsel <= 4'b0001;
                        cmp_en <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                HANDOVER: begin
                    if (count == 3'(HANDOVER_CYCLES - 1)) begin
                        state <= SEARCH;
                        count <= 3'd5;
                        second <= 1'b0;
                        cmp_swap <= 1'b0;
                        trial <= 6'b100000;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                SEARCH: begin
                    if (count != 3'd0) begin
                        trial <= next_trial;
                        count <= count - 3'd1;
                    end else if (!second) begin
                        first_result <= decided;
                        second <= 1'b1;
                        cmp_swap <= 1'b1;
                        trial <= 6'b100000;
                        count <= 3'd5;
                    end else begin
                        code[index] <= clipped;
                        second <= 1'b0;
                        cmp_swap <= 1'b0;
                        trial <= 6'b100000;
                        count <= '0;
                        if (index == 2'd3) begin
                            state <= SETTLE;
                            cal <= 1'b0;
                            calsel <= '0;
                            cmp_en <= 1'b0;
                        end else begin
                            state <= HANDOVER;
                            index <= index + 2'd1;
                            calsel <= calsel << 1;
                        end
                    end
                end

                SETTLE: begin
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        state <= DONE;
                        cal_done <= 1'b1;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // trims as sign and magnitude, the input under search showing its trial
    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
        logic [5:0] magnitude;
        magnitude = value[5] ? 6'(-value) : 6'(value);
        return {value[5], magnitude[4:0]};
    endfunction

    logic signed [5:0] shown [4];

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            shown[i] = code[i];
            if (state == SEARCH && index == 2'(i)) shown[i] = $signed(trial ^ 6'b100000);
        end
    end

    assign trim1 = sign_magnitude(shown[0]);
    assign trim2 = sign_magnitude(shown[1]);
    assign trim3 = sign_magnitude(shown[2]);
    assign trim4 = sign_magnitude(shown[3]);

endmodule
