// tests/cases/sar_exhaustive_tb.v -- the SAR logic (rtl/sar.v) alone in
// Icarus, with an ideal comparator and DAC written here in integers:
// every input level of the code range, one conversion each, checked for
// the code (sum of raw decisions times the correction weights), the
// number of clock edges a conversion takes (NCYC+2: the edge that ends
// tracking, NCYC decisions, and the result edge one bit cycle into
// tracking, which writes raw and raises done), the trial pattern of each
// cycle and the sample phase. MSB_DAC sets the MSB's weight in the DAC (2048 nominal);
// the correction uses the same weights, so the code must stay exact as
// long as the redundant cycle covers the error.
// Prints "PASS <conversions>" or "FAIL <reason>" as its last line.
`timescale 1ns/1ps
module sar_exhaustive_tb;
    parameter NCYC = 13;
    parameter MSB_DAC = 2048;
    reg clk = 0, rst_n = 1, start = 0;
    reg comp;
    wire sample, done;
    wire [NCYC-1:0] b, raw;
    sar #(.NCYC(NCYC)) dut (.clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .cal_en(1'b0), .trim_en(1'b0), .sample(sample), .b(b), .done(done), .raw(raw));

    integer w [0:NCYC-1];
    integer k, u, edges, code, fails, badtrial;
    integer dac2;     // DAC level in half LSB
    initial begin
        w[0] = MSB_DAC; w[1] = 1024; w[2] = 512; w[3] = 256; w[4] = 128; w[5] = 64;
        w[6] = 64; w[7] = 32; w[8] = 16; w[9] = 8; w[10] = 4; w[11] = 2; w[12] = 1;
    end

    function integer level2;   // DAC word -> level in half LSB
        input [NCYC-1:0] word;
        integer i;
        begin
            level2 = 0;
            for (i = 0; i < NCYC; i = i + 1)
                if (word[NCYC-1-i]) level2 = level2 + 2 * w[i];
        end
    endfunction

    task tick;
        begin
            #1 clk = 1; #1 clk = 0;
        end
    endtask

    initial begin
        fails = 0; badtrial = 0;
        #1 rst_n = 0; #1 rst_n = 1;
        if (sample !== 1'b1 || b !== 0) begin $display("FAIL reset: sample=%b b=%b", sample, b); $finish; end
        for (u = 0; u < 4096; u = u + 1) begin
            // The input sits mid-step: u + 0.5 LSB = 2u+1 half LSB.
            start = 1;
            comp = 0;
            tick;
            start = 0;
            if (sample !== 1'b0) begin $display("FAIL u=%0d: tracking did not end", u); $finish; end
            edges = 1;
            while (done !== 1'b1 && edges < 40) begin
                // The trial of this cycle is the highest set pointer bit:
                // exactly one more bit than the decisions kept so far.
                // Cycle edges-1 trials bit NCYC-edges; no bit below it is set.
                // After the last decision (tracking, before the result
                // edge) b is all 0.
                if (sample === 1'b1) begin
                    if (b !== 0 || edges != NCYC + 1) badtrial = badtrial + 1;
                end else if (b[NCYC-edges] !== 1'b1 || (b & ((1 << (NCYC-edges)) - 1)) != 0) badtrial = badtrial + 1;
                dac2 = level2(b);
                comp = (2 * u + 1) > dac2;
                tick;
                edges = edges + 1;
            end
            code = 0;
            for (k = 0; k < NCYC; k = k + 1) if (raw[NCYC-1-k]) code = code + w[k];
            if (code > 4095) code = 4095;
            if (edges != NCYC + 2 || code != u || sample !== 1'b1 || b !== 0) begin
                if (fails < 5) $display("mismatch u=%0d code=%0d edges=%0d raw=%b sample=%b", u, code, edges, raw, sample);
                fails = fails + 1;
            end
        end
        if (badtrial) $display("FAIL %0d cycles with a wrong trial pattern", badtrial);
        else if (fails) $display("FAIL %0d of 4096 conversions wrong", fails);
        else $display("PASS 4096");
        $finish;
    end
endmodule
