// Reset test of dhomax_seq: no output may be X or Z once RST_N is asserted

`timescale 1ns / 1ps

module dhomax_seq_reset_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       bias_ok = 1'bx;
    logic       cmp_out = 1'bx;

    logic [5:0] trim1, trim2, trim3, trim4;
    logic       cal;
    logic [3:0] calsel;
    logic       cmp_en, cmp_swap, cal_done;

    dhomax_seq sequencer (.*);

    // every output bit, in port order, with its name for the log
    localparam int BITS = 4 * 6 + 1 + 4 + 3;
    logic [BITS-1:0] outputs;
    assign outputs = {trim1, trim2, trim3, trim4, cal, calsel, cmp_en, cmp_swap, cal_done};

    function automatic string bit_name(input int index);
        if (index >= 8) return $sformatf("trim%0d[%0d]", 4 - (index - 8) / 6, (index - 8) % 6);
        case (index)
            7: return "cal";
            6, 5, 4, 3: return $sformatf("calsel[%0d]", index - 3);
            2: return "cmp_en";
            1: return "cmp_swap";
            default: return "cal_done";
        endcase
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    // The outputs are checked every 10 ns while checking is on, so that a glitch
    // to X between clock edges is seen too, not only the settled values.
    logic checking = 1'b0;
    logic [BITS-1:0] seen_unknown = '0;
    logic seen_cal = 1'b0, seen_done = 1'b0;

    always #10 begin
        if (checking) begin
            for (int i = 0; i < BITS; i++) begin
                if ($isunknown(outputs[i]) && !seen_unknown[i]) begin
                    seen_unknown[i] = 1'b1;
                    $display("%s unknown (%b) at %0t", bit_name(i), outputs[i], $time);
                end
            end
            if (cal === 1'b1) seen_cal = 1'b1;
            if (cal_done === 1'b1) seen_done = 1'b1;
        end
    end

    // comparator decisions during calibration, from a fixed-seed generator
    int unsigned seed = 32'd20261224;

    always @(negedge clk) begin
        if (bias_ok === 1'b1) cmp_out <= $urandom(seed) % 2;
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    int unknown_outputs;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up: registers hold X, BIAS_OK and CMP_OUT undriven
        #(PERIOD / 10);
        rst_n = 1'b0;
        #1;
        checking = 1'b1;
        clocks(3);

        // released with BIAS_OK low, for longer than the sequencer's own wait
        rst_n = 1'b1;
        #(PERIOD / 10);
        bias_ok = 1'b0;
        clocks(20);

        // BIAS_OK rises between edges and calibration starts
        bias_ok = 1'b1;
        clocks(40);

        // BIAS_OK falls during a search and stays low
        bias_ok = 1'b0;
        clocks(4);
        cmp_out = 1'bx;
        clocks(16);

        // a whole calibration
        bias_ok = 1'b1;
        clocks(110);

        // restarted by a BIAS_OK fall, then RST_N asserted during a search
        bias_ok = 1'b0;
        clocks(4);
        bias_ok = 1'b1;
        clocks(30);
        rst_n = 1'b0;
        clocks(2);
        bias_ok = 1'bx;
        cmp_out = 1'bx;
        clocks(3);

        checking = 1'b0;
        if (!seen_cal || !seen_done) $fatal(1, "the sequencer never calibrated, so the test covered too little");
        unknown_outputs = $countones(seen_unknown);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) $fatal(1, "%0d outputs of dhomax_seq were unknown", unknown_outputs);
        $finish;
    end

endmodule
