// rtl/sar_gatesim_tb.v -- simulation only, never synthesized: one stimulus
// for the SAR logic `sar`, run twice by flow/gatesim.tcl (make gatesim):
// on rtl/sar.v and on the gate-level netlist Yosys mapped from it (with
// the kit's cell models). The two logs must agree bit for bit.
//
// Ports are connected by name, so the netlist (which keeps the RTL's port
// names, without its parameters) and the RTL take the same instance line.
//
// The analog side is a model written here in reals:
//   - a track/hold: the input level vin (in LSB above the range's bottom)
//     is taken at the negative clock edge before the edge that ends
//     tracking; a normal frame takes the next level of a fixed
//     pseudo-random sequence, uniform over -20 .. 4115 LSB (both clipping
//     ends are reached); a calibration frame (cal_sample = 1) takes the
//     DAC's own level for the pattern b holds while tracking;
//   - a DAC of true weights wt (cycle 0 first; the top four off binary, so
//     the calibration has something to find) and a comparator with an
//     offset of OFF LSB: comp = (vin + OFF > DAC level of b), set at each
//     negative edge of the conversion, i.e. half a bit cycle after the
//     edge that put b out; plus a noise of NOISE LSB rms a decision (the
//     sum of four uniform draws of the sequence), which dithers the
//     calibration's averages as a real comparator's noise does.
// Each frame tracks 0 .. 3 extra bit cycles (from the sequence), and start
// toggles pseudo-randomly during conversions (the logic must ignore it).
//
// Sequence: NPRE normal frames with cal_en = 0; then cal_en = 1 (looked at
// on the last decision edge of a normal conversion) and frames until
// cal_done (at most 4096; the first normal frame after the calibration
// frames is the first to see it); then NPOST normal frames on the
// measured weights with cal_en held 1; then 8 with cal_en = 0. CAL = 0
// skips the calibration.
//
// Log (LOG, one line a frame), every field in the digital's own bits:
//   F <frame> <cal_sample at sampling> <vin, 6 decimals> <edges>
//     <b at every negative edge of the conversion, hex, ':'-joined: the
//      NCYC+1 after the edges that end tracking and take the decisions>
//     <flags {sample done cal_sample cal_done} at those edges, hex>
//     <raw, binary> <code> <wcal, hex>
// edges counts the rising edges up to done: NCYC+2 (rtl/sar.v: the
// result comes one edge after the last decision, in tracking; start is
// ignored on that edge, so the random start there is harmless, and the
// next frame may start on the edge after it).
// and a last line
//   END frames <n> cal_frames <n> pre_off <n> post_off <n> post_maxerr <n>
// where *_off counts normal frames whose code is more than 1 LSB from the
// ideal floor(vin + OFF) clipped to 0 .. 4095, before and after the
// calibration (post_maxerr the largest such error after it): a sanity
// figure of the whole loop, the same in both runs.
`timescale 1ps/1ps

module sar_gatesim_tb;
    parameter NPRE  = 32;        // normal frames before the calibration
    parameter NPOST = 256;       // normal frames after it
    parameter CAL   = 1;         // run the calibration sequence
    parameter TCLK  = 9231;      // bit clock period, ps (hand/adc.tcl: 9.2308 ns; 2 x 4615 runs)
    parameter SEED  = 20240607;  // the level sequence's start
    parameter LOG   = "conv.txt";
    parameter real OFF = 2.3;    // comparator offset, LSB
    parameter real NOISE = 0.4;  // comparator noise, LSB rms (from the sequence)
    localparam NCYC = 13;

    reg clk = 1'b0, rst_n = 1'b1, start = 1'b0, comp = 1'b0, cal_en = 1'b0;
    wire sample, done, cal_sample, cal_done;
    wire [NCYC-1:0] b, raw;
    wire [11:0] code;
    wire [63:0] wcal;

    sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .cal_en(cal_en), .trim_en(1'b0),
        .sample(sample), .b(b), .done(done), .raw(raw),
        .cal_sample(cal_sample), .code(code), .cal_done(cal_done), .wcal(wcal)
    );

    always #(TCLK/2) clk = ~clk;

    // True DAC weights, LSB, cycle 0 first.
    real wt [0:NCYC-1];
    initial begin
        wt[0] = 2071.25; wt[1] = 1030.5; wt[2] = 509.75; wt[3] = 257.5;
        wt[4] = 128; wt[5] = 64; wt[6] = 64; wt[7] = 32; wt[8] = 16;
        wt[9] = 8; wt[10] = 4; wt[11] = 2; wt[12] = 1;
    end

    function real level;                  // DAC word -> level, LSB
        input [NCYC-1:0] w;
        integer i;
        begin
            level = 0.0;
            for (i = 0; i < NCYC; i = i + 1)
                if (w[NCYC-1-i] === 1'b1) level = level + wt[i];
        end
    endfunction

    reg [31:0] s;                         // the sequence (32-bit LCG)
    task step; begin s = s * 32'd1664525 + 32'd1013904223; end endtask

    integer logf, frame, calframes, edges, pre_off, post_off, post_max, err, ideal, ntrk, i, j;
    real vin, nz;
    reg calframe;

    // One frame from a negative edge in tracking to the negative edge after
    // done rises; writes its log line. phase: 0 before, 1 after the calibration.
    task run_frame;
        input integer phase;
        begin
            step;
            ntrk = s[31:30];
            repeat (ntrk) @(negedge clk);
            calframe = cal_sample;
            if (cal_sample === 1'b1) vin = level(b);
            else begin
                step;
                vin = -20.0 + 4135.0 * (s / 4294967296.0);
            end
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            edges = 1;
            $fwrite(logf, "F %0d %b %0.6f", frame, calframe, vin);
            begin : conv
                reg [(NCYC+1)*16-1:0] bs;
                reg [(NCYC+1)*4-1:0] fl;
                bs = 0; fl = 0;
                while (done !== 1'b1 && edges < 40) begin
                    // Noise: the sum of four uniform draws, scaled to NOISE rms.
                    nz = 0.0;
                    for (j = 0; j < 4; j = j + 1) begin
                        step;
                        nz = nz + s / 4294967296.0 - 0.5;
                    end
                    comp = (vin + OFF + NOISE * 1.7320508 * nz > level(b));
                    step;
                    start = s[31];
                    bs = {bs[(NCYC+1)*16-17:0], 3'b0, b};
                    fl = {fl[(NCYC+1)*4-5:0], sample, done, cal_sample, cal_done};
                    @(negedge clk);
                    edges = edges + 1;
                end
                start = 1'b0;
                $fwrite(logf, " %0d", edges);
                for (j = NCYC; j >= 0; j = j - 1)
                    $fwrite(logf, "%s%h", (j == NCYC) ? " " : ":", bs[j*16 +: 16]);
                $fwrite(logf, " %h", fl);
            end
            $fwrite(logf, " %b %0d %h\n", raw, code, wcal);
            if (!calframe) begin
                ideal = $rtoi($floor(vin + OFF + 1000.0)) - 1000;
                if (ideal < 0) ideal = 0;
                if (ideal > 4095) ideal = 4095;
                err = code - ideal;
                if (err < 0) err = -err;
                if (code === 12'bx) err = 9999;
                if (err > 1) begin
                    if (phase == 0) pre_off = pre_off + 1; else post_off = post_off + 1;
                end
                if (phase == 1 && err > post_max) post_max = err;
            end else
                calframes = calframes + 1;
            frame = frame + 1;
        end
    endtask

    initial begin
        logf = $fopen(LOG, "w");
        s = SEED;
        frame = 0; calframes = 0; pre_off = 0; post_off = 0; post_max = 0;
        // Asynchronous reset between edges.
        @(negedge clk); rst_n = 1'b0;
        @(negedge clk); rst_n = 1'b1;
        @(negedge clk);
        for (i = 0; i < NPRE; i = i + 1) run_frame(0);
        if (CAL) begin
            cal_en = 1'b1;
            run_frame(0);
            while (cal_done !== 1'b1 && frame < NPRE + 4096) run_frame(0);
        end
        for (i = 0; i < NPOST; i = i + 1) run_frame(1);
        cal_en = 1'b0;
        for (i = 0; i < 8; i = i + 1) run_frame(1);
        $fwrite(logf, "END frames %0d cal_frames %0d pre_off %0d post_off %0d post_maxerr %0d\n",
                frame, calframes, pre_off, post_off, post_max);
        $fclose(logf);
        $finish;
    end
endmodule
