// rtl/sar.v -- SAR logic of disar-rc (issue 6, item 3; calibration and
// digital correction issue 7, item 4; pipelined for timing, issue 7,
// item 7).
// Plain synthesizable Verilog-2005: no delays, no system tasks. Yosys maps
// it to sky130_fd_sc_hd or sg13g2_stdcell.
//
// ---- conversion ------------------------------------------------------------
// One conversion is NCYC decision cycles of the bit clock clk:
//   - While `sample` is 1 the converter tracks its input (the DAC control b
//     is all 0). A rising clk edge that sees `start` = 1 ends tracking:
//     sample falls and cycle 0's trial is set, b[NCYC-1] = 1.
//   - Cycle k (k = 0 .. NCYC-1) holds b[NCYC-1-k] = 1 as the trial. The
//     comparator decides during the cycle; the next rising edge keeps the
//     bit if comp = 1 (input above the DAC's trial level), clears it
//     otherwise, and sets the next cycle's trial.
//   - The edge that takes the last decision raises sample (tracking
//     starts) and clears b (or sets the next calibration pattern).
//   - The result edge, the next rising edge, writes the NCYC decisions to
//     raw (raw[NCYC-1] is cycle 0's) and the corrected code to code, and
//     raises done. raw and code hold until the next conversion's result
//     edge; done stays 1 until the next conversion starts.
// start may be a level or a pulse: it is looked at only while tracking,
// and not on the result edge (a start seen there is ignored).
//
// ---- latency ------------------------------------------------------------------
// The result (raw, code, done) comes one bit cycle after the last
// decision, on the result edge; the previous design wrote it on the last
// decision edge. A conversion thus takes NCYC+2 rising edges: the one that
// ends tracking, NCYC decision edges, and the result edge, which falls in
// the next tracking phase, so the next conversion can start on the edge
// after it at the earliest. A bit clock that stops while tracking must
// give that one edge (benches/adc/beh.tcl: NCYC+2 edges a frame, the last
// one bit period into tracking). sample, b and cal_sample keep their
// timing (the DAC, the track/hold and the calibration's self-sample are
// unchanged), and so does every decision: the same comparator sequence
// gives the same raw, code, cal_done and weights as before, one edge
// later (cal_done and a calibrated weight one more edge later, below).
//
// ---- timing structure -------------------------------------------------------
// comp reaches only flip-flops that hold decisions, through at most one
// mux: each b bit takes (bsel ? comp : other), bsel and other made from
// registers alone (kept nets, so that the mapping leaves a single cell
// there); dlast takes comp on the last decision edge, the same way, for
// the last cycle's decision (that edge clears b). Each decision is
// taken by one flip-flop only (b's bit, or dlast for the last cycle), and
// everything else reads it from there, so no two registers can disagree
// on a decision, even with comp changing at the edge. Everything else
// works a cycle later on registered values:
//   - the edge that takes cycle k's decision (edge k+1; edge 0 ends
//     tracking) also loads wq with cycle k's weight (0 when the decision
//     does not count: a forced cycle of a calibration frame), and fq
//     with f (the calibration adder takes wq's ones' complement in an
//     f = 1 frame and fq as the carry in that completes the negation);
//   - the next edge (k+2) adds the term, d_k ? wq : 0 (d_k cycle k's
//     bit of b, or dlast for the last cycle), to the code
//     accumulator {ah, al} and, in a calibration frame, +-wq to the
//     calibration accumulator {ch, cl}. Each adder is WW = 16 bits wide
//     (the weights' width): al and cl add the term; the carry (or borrow)
//     out goes to the upper part (ah, ch) one edge later, as an increment
//     or decrement. The adders are parallel-prefix (Kogge-Stone) with
//     kept levels (module sar_ks_add below), so the mapping keeps their
//     log depth;
//   - the result edge adds the last term (cycle NCYC-1's) and writes the
//     code: al's upper 12 bits, and a clip flag (the upper part, or a
//     carry pending into it, is nonzero) that code ORs in;
//   - the calibration's mean needs no divider: the accumulator starts at
//     P W_L + P/2 (P the pairs, below), so the mean is a shift; the edge
//     after a calibration frame's result edge (the step edge) takes the
//     last carry into ch and stores the shifted field with two flags
//     (below the range: the weight is 0; above it: all ones), the clamp
//     applied where the weight is read (wcal and the weight mux).
// The step's conditions (step_cyc, cal_end) are registered too.
//
// ---- digital correction: code ---------------------------------------------
// code = sum over cycles k of raw_k * W_k, rounded to an integer (half up)
// and clipped to 0 .. 4095. W_k is the weight of cycle k in LSB with FRAC
// fractional bits: the calibrated register for cycles 0 .. 3 (2048, 1024,
// 512, 256 nominal), the nominal WNOM for the rest. The sum is built
// serially, one term a bit cycle (above), from half an LSB (the rounding)
// loaded on the first decision edge. Weights are unsigned, so only the
// top clips. flow/dsp.tcl (dsp::code) computes the same number from raw
// and the weights, bit for bit.
//
// ---- foreground weight calibration: cal_en ---------------------------------
// The weights of cycles 3, 2, 1, 0 (lowest first) are measured with the
// converter's own lower cycles, whose weights are nominal or already
// calibrated. Each measurement of cycle i is 2^(KAVG+x_i) pairs of frames
// (x_i = 2, 1, 0, 0 for cycles 3, 2, 1, 0, see below):
//   frame f = 0: tracking self-samples the DAC pattern {cycle i} (b holds
//       it and cal_sample = 1: the bench's track/hold samples the DAC's own
//       output); the conversion forces cycle i to 0 and the higher cycles
//       to 0, the lower cycles convert: D0 = W_i + offset (true weights).
//   frame f = 1: the pattern {cycle i, cycle CAL_LOW} (CAL_LOW a lower,
//       uncalibrated cycle: 32 LSB), cycle i forced 1: D1 = W_L + offset.
// D is the sum over the lower (converting) cycles only. Each pair adds
// D0 - D1 + W_L(nominal) = W_i (the offset cancels) to a signed
// accumulator; W_i = that sum / 2^(KAVG+x_i), rounded, is written to
// cycle i's register (clamped to the register's range), and the next
// cycle is measured. (The accumulator starts at P W_L + P/2 for the
// P = 2^(KAVG+x_i) pairs, adds the f = 0 frames' terms and subtracts the
// f = 1 frames': the same sum, so the rounded mean is a shift.)
// A measured weight's error enters every higher
// cycle's measurement that represents it (cycle 0's error is its own plus
// those of cycles 1, 2 and 3, cycle 3's counted 4 times in all): the
// lower cycles get more pairs (x_i), which puts the noise where it costs
// least (repeats in proportion to 1, 1, 2, 4).
// Range: both residuals must stay inside the lower cycles' reach 0 .. R_i
// (R_i = sum of the true lower weights, nominal W_i + 63 LSB): offset >
// -W_L = -32 LSB and W_i + offset < R_i + 1, i.e. with the lower weights
// nominal and a small offset an MSB up to 63 LSB heavier than binary (the
// redundancy's reach too), less a few tenths of an LSB of noise at
// either end. The comparator noise is the dither that resolves weights
// below an LSB; without it a fractional weight is measured only to 1 LSB.
// During a calibration frame the DAC keeps the sampled pattern through
// cycle 0 (always a forced cycle), so the pattern is held while the
// track/hold opens; the forced pattern goes on the DAC at edge 1.
//
// Sequence: cal_en is looked at on the last decision edge of a normal
// conversion; if it is 1 and no calibration has finished since cal_en
// was last 0, the next frame is the first calibration frame (cal_sample
// rises on that edge, as before). 16 * 2^KAVG calibration frames follow
// (cal_sample = 1 through each, tracking and conversion), then normal
// conversions go on with the measured weights. Each calibration frame's
// step edge (the edge after its result edge: the next frame's first edge
// when the clock gives one edge in tracking, as the behavioural bench
// does) moves the calibration on; after the last pair of a cycle it
// writes that cycle's weight, and after the last frame it raises
// cal_done. So cal_done and cycle 0's weight come one edge after the last
// calibration frame's done, which is at the latest the next conversion's
// first edge: that conversion, the first normal one, converts with the
// measured weights and its done sees cal_done = 1. cal_done is cleared on
// the result edge of a conversion that sees cal_en = 0 there; cal_en = 1
// again then calibrates again. The registers hold the nominal weights
// after reset. wcal shows them: cycle 0's in the top 12+FRAC bits, then
// cycles 1, 2, 3, each in LSB * 2^FRAC.
//
// trim_en (comparator offset trim) is a hook, tied 0 for now: instead of a
// conversion, each cycle will step the 5-bit capacitive trim of the latch
// nodes by one successive-approximation step on the comparator's decision
// at zero differential input, and hold the trim word found. It changes
// nothing while it is 0.

module sar #(
    parameter NCYC = 13,
    // Nominal weights in LSB, 12 bits each, cycle 0 first.
    parameter [NCYC*12-1:0] WNOM = {12'd2048, 12'd1024, 12'd512, 12'd256, 12'd128,
                                    12'd64, 12'd64, 12'd32, 12'd16, 12'd8, 12'd4, 12'd2, 12'd1},
    parameter FRAC = 4,      // fractional bits of the weights
    parameter KAVG = 5,      // 2^KAVG pairs of frames for cycles 0, 1; 2x, 4x for 2, 3
    parameter CAL_LOW = 7    // the lower cycle added to the f = 1 pattern (32 LSB)
) (
    input  wire            clk,
    input  wire            rst_n,
    input  wire            start,
    input  wire            comp,
    input  wire            cal_en,
    input  wire            trim_en,
    output wire            sample,
    output reg  [NCYC-1:0] b,
    output reg             done,
    output reg  [NCYC-1:0] raw,
    output reg             cal_sample,
    output wire [11:0]     code,
    output reg             cal_done,
    output wire [4*(12+FRAC)-1:0] wcal
);
    localparam NCAL = 4;                   // calibrated cycles 0 .. NCAL-1
    localparam WW = 12 + FRAC;             // weight register width
    localparam AW = WW + 4;                // code accumulator (sum of 13 weights)
    localparam RW = KAVG + 2;              // pair counter
    localparam CW = AW + RW + 2;           // calibration accumulator, signed
    localparam [WW-1:0] HALF = (1 << FRAC) >> 1;
    localparam [NCYC-1:0] ONE0 = {1'b1, {(NCYC-1){1'b0}}};   // cycle 0's bit of b

    // ---- registers ---------------------------------------------------------
    // idle: tracking, for the logic; the port sample is driven through an
    // inverter by a flip-flop of its own, sample_n (its complement, so
    // that synthesis keeps the two apart), which drives nothing else.
    reg            idle, sample_n;
    wire           busy = ~idle;
    // One-hot pointer to the cycle whose trial is on the DAC; 0 while tracking.
    reg [NCYC-1:0] ptr;
    // The result edge is next (set by the last decision edge; fin_n, its
    // complement, enables the result registers, fin the rest); the
    // calibration's step is next (set by the result edge).
    reg            fin, fin_n, fin2;
    // The cycle whose decision the last edge took (ptr an edge ago).
    reg [NCYC-1:0] pd;
    // The last cycle's decision (comp on the last decision edge). The
    // weight of the cycle the last edge decided (0 when its decision does
    // not count), and f as it was then (the calibration adder subtracts
    // in an f = 1 frame: wq's ones' complement, fq the carry in).
    reg            dlast;
    reg [WW-1:0]   wq;
    reg            fq;
    // b one edge ago: at the result edge, the decisions of cycles
    // 0 .. NCYC-2 (the last decision edge clears b).
    reg [NCYC-1:1] rawq;
    // This frame is a calibration frame (cal_sample as tracking ended).
    reg            calf;
    // The code accumulator {ah, al} + ac 2^WW: al adds a term an edge,
    // ah takes al's carry (ac) one edge later.
    reg [WW-1:0]    al;
    reg [AW-WW-1:0] ah;
    reg             ac;
    // The code (the accumulator's bits of 1 .. 2048 LSB) and its clip.
    reg [11:0]     code_r;
    reg            csat;
    // Calibration: the cycle measured, the pair, the frame of the pair
    // (f), and the accumulator {ch + cinc - cdec, cl}, signed: cl adds
    // or subtracts a term an edge, ch takes what cl's carry or borrow
    // leaves it (+1 cinc, -1 cdec) one edge later.
    reg [1:0]       ci;
    reg [RW-1:0]    rep;
    reg             f;
    reg [WW-1:0]    cl;
    reg [CW-WW-1:0] ch;
    reg             cinc, cdec;
    // Calibrated weights, cycle 0 first: the measured mean's WW bits,
    // and whether the mean was below the register's range (wneg: the
    // weight is 0) or above it (wovr: all ones). The clamp is applied
    // where the weight is read.
    reg [NCAL*WW-1:0] wfld;
    reg [NCAL-1:0]    wneg, wovr;

    // ---- constants and small functions --------------------------------------
    function [WW-1:0] nominal;               // nominal weight of cycle k, LSB * 2^FRAC
        input integer k;
        nominal = WNOM[(NCYC-k)*12-1 -: 12] << FRAC;
    endfunction
    // The DAC pattern a calibration frame tracks: cycle c, and CAL_LOW
    // in the f = 1 frame.
    function [NCYC-1:0] pattern_of;
        input [1:0] c;
        input       fr;
        pattern_of = (ONE0 >> c) | (fr ? (ONE0 >> CAL_LOW) : {NCYC{1'b0}});
    endfunction
    // log2 of the pairs of cycle c: KAVG+2, KAVG+1, KAVG, KAVG for 3 .. 0.
    function integer lpairs;
        input [1:0] c;
        lpairs = c == 2'd3 ? KAVG + 2 : (c == 2'd2 ? KAVG + 1 : KAVG);
    endfunction
    // The calibration accumulator at the start of cycle c's measurement:
    // P wlow + P/2, P its pairs (the wlow of each pair and the mean's
    // rounding).
    function [CW-1:0] cinit;
        input [1:0] c;
        cinit = ({{(CW-WW){1'b0}}, nominal(CAL_LOW)} << lpairs(c)) + ((1 << lpairs(c)) >> 1);
    endfunction

    // The weights as read: clamped.
    wire [NCAL*WW-1:0] wreg;
    genvar gk;
    generate for (gk = 0; gk < NCAL; gk = gk + 1) begin : wclamp
        assign wreg[(NCAL-gk)*WW-1 -: WW] = (wfld[(NCAL-gk)*WW-1 -: WW] | {WW{wovr[NCAL-1-gk]}})
                                            & {WW{~wneg[NCAL-1-gk]}};
    end endgenerate
    assign wcal = wreg;
    assign code = code_r | {12{csat}};
    assign sample = ~sample_n;

    // ---- calibration state --------------------------------------------------
    wire [NCYC-1:0] cbit   = ONE0 >> ci;
    wire [NCYC-1:0] forced = ~({NCYC{1'b1}} >> (ci + 1));   // cycles 0 .. ci
    wire [NCYC-1:0] fval   = f ? cbit : {NCYC{1'b0}};
    // Pairs of cycle ci: 2^(KAVG+2), 2^(KAVG+1), 2^KAVG, 2^KAVG for 3 .. 0.
    wire [RW-1:0]   rep_max = ci == 2'd3 ? {RW{1'b1}} : (ci == 2'd2 ? {RW{1'b1}} >> 1 : {RW{1'b1}} >> 2);
    wire            last_rep = rep == rep_max;
    // The next calibration frame: the other frame of the pair, the next
    // pair, or the next cycle (one lower index). step_cyc and cal_end are
    // read registered (stepq, endq: their values an edge ago): f, rep and
    // ci change only on a calibration frame's step edge and on a normal
    // frame's last decision edge, and stepq and endq are read on a
    // calibration frame's last decision edge and step edge, at least two
    // edges after any change.
    reg             stepq, endq;
    wire            step_cyc = f & last_rep;
    wire            cal_end = step_cyc & (ci == 2'd0);
    wire [1:0]      ci_dn = ci - 1'b1;
    wire [1:0]      ci_n  = stepq ? ci_dn : ci;

    // ---- edges ----------------------------------------------------------------
    // The edge that ends tracking, the first decision edge, the decision
    // edges but the last, the last decision edge; the adding edges: the
    // decision edges after the first and the result edge (fin).
    wire            e_start = ~busy & ~fin & start;
    wire            e_first = busy & ptr[NCYC-1];
    wire            e_dec   = busy & ~ptr[0];
    wire            e_last  = busy & ptr[0];
    wire            e_add   = (busy & ~ptr[NCYC-1]) | fin;

    // The weight of the cycle under the pointer (AND-OR mux), 0 for a
    // forced cycle of a calibration frame: wq's next value.
    reg [WW-1:0] wsel;
    integer k;
    always @* begin
        wsel = {WW{1'b0}};
        for (k = 0; k < NCYC; k = k + 1)
            if (ptr[NCYC-1-k] && !(calf && forced[NCYC-1-k]))
                wsel = wsel | (k < NCAL ? wreg[(NCAL-k)*WW-1 -: WW] : nominal(k));
    end

    // ---- the accumulators: registered operands; the decision selects -------
    // The decision the last edge took: its cycle's bit of b, or dlast for
    // the last cycle (on the result edge; b is cleared by then).
    wire            dk = |({b[NCYC-1:1], dlast} & pd);
    // al + term: WW bits and a carry.
    wire [WW-1:0]   as;
    wire            aco;
    sar_ks_add #(.N(WW)) u_aadd (.a(al), .b(wq), .cin(1'b0), .s(as), .cout(aco));
    wire [WW-1:0]   aln  = dk ? as : al;
    wire            acn  = dk & aco;
    // cl + term (f = 0) or cl - term (f = 1); what ch is owed: the carry
    // out less fq.
    wire [WW-1:0]   cs;
    wire            cco;
    sar_ks_add #(.N(WW)) u_cadd (.a(cl), .b(wq ^ {WW{fq}}), .cin(fq), .s(cs), .cout(cco));
    // ch with what it is owed (+1, -1 or 0), and the whole accumulator.
    // (Its carry out, past the accumulator's width, is not used.)
    wire [CW-WW-1:0] chn;
    sar_ks_add #(.N(CW-WW)) u_hadd (.a(ch), .b({(CW-WW){cdec}}), .cin(cinc), .s(chn), .cout());
    wire [CW-1:0]   cfin = {chn, cl};
    // The measured weight (the mean: a shift, the rounding is in cinit):
    // its field and whether it is above the range (a bit above the field
    // below the sign); below the range is the sign.
    reg  [WW-1:0]   wfield;
    reg             wover;
    always @* begin
        case (ci)
            2'd3:    begin wfield = cfin[KAVG+2 +: WW]; wover = |cfin[CW-2:KAVG+2+WW]; end
            2'd2:    begin wfield = cfin[KAVG+1 +: WW]; wover = |cfin[CW-2:KAVG+1+WW]; end
            default: begin wfield = cfin[KAVG   +: WW]; wover = |cfin[CW-2:KAVG+WW];   end
        endcase
    end
    wire [CW-1:0]   cinit3 = cinit(2'd3);
    wire [CW-1:0]   cinitn = cinit(ci_dn);

    // ---- b: comp through one mux -------------------------------------------
    // A decision edge (not the last) puts comp on the b bit of the cycle
    // it decides, unless that cycle is forced in a calibration frame;
    // bsel marks that bit; bnext is every other bit's value and every
    // bit's value on the other edges.
    // Both are kept nets (a synthesis attribute), so that the mapper
    // leaves one mux cell between comp and each b flip-flop.
    (* keep *) wire [NCYC-1:0] bsel = e_dec ? (ptr & ~(calf ? forced : {NCYC{1'b0}})) : {NCYC{1'b0}};
    reg  [NCYC-1:0] bnext_r;
    (* keep *) wire [NCYC-1:0] bnext = bnext_r;
    always @* begin
        if (!busy)
            bnext_r = (e_start && !cal_sample) ? ONE0 : b;
        else if (ptr[0]) begin
            // The last decision edge: tracking, on 0 or the next pattern.
            if (calf)
                bnext_r = endq ? {NCYC{1'b0}} : pattern_of(ci_n, ~f);
            else if (cal_en && !cal_done)
                bnext_r = pattern_of(2'd3, 1'b0);
            else
                bnext_r = {NCYC{1'b0}};
        end else if (calf)
            bnext_r = fval | ((((ptr[NCYC-1] ? {NCYC{1'b0}} : b) & ~ptr) | (ptr >> 1)) & ~forced);
        else
            bnext_r = (b & ~ptr) | (ptr >> 1);
    end
    (* keep *) wire [NCYC-1:0] bkeep = ~bsel & bnext;
    wire [NCYC-1:0] b_d = (bsel & {NCYC{comp}}) | bkeep;
    // dlast likewise: comp on the last decision edge, else held.
    (* keep *) wire lsel = e_last;
    (* keep *) wire lkeep = ~e_last & dlast;
    wire dlast_d = (lsel & comp) | lkeep;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            b     <= {NCYC{1'b0}};
            dlast <= 1'b0;
        end else begin
            b     <= b_d;
            dlast <= dlast_d;
        end
    end

    integer j;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_n   <= 1'b0;
            idle       <= 1'b1;
            done       <= 1'b0;
            ptr        <= {NCYC{1'b0}};
            fin        <= 1'b0;
            fin_n      <= 1'b1;
            pd         <= {NCYC{1'b0}};
            fin2       <= 1'b0;
            stepq      <= 1'b0;
            endq       <= 1'b0;
            wq         <= {WW{1'b0}};
            fq         <= 1'b0;
            rawq       <= {(NCYC-1){1'b0}};
            calf       <= 1'b0;
            al         <= {WW{1'b0}};
            ah         <= {(AW-WW){1'b0}};
            ac         <= 1'b0;
            raw        <= {NCYC{1'b0}};
            code_r     <= 12'd0;
            csat       <= 1'b0;
            cal_sample <= 1'b0;
            cal_done   <= 1'b0;
            ci         <= 2'd3;
            rep        <= {RW{1'b0}};
            f          <= 1'b0;
            cl         <= {WW{1'b0}};
            ch         <= {(CW-WW){1'b0}};
            cinc       <= 1'b0;
            cdec       <= 1'b0;
            wneg       <= {NCAL{1'b0}};
            wovr       <= {NCAL{1'b0}};
            for (j = 0; j < NCAL; j = j + 1)
                wfld[(NCAL-j)*WW-1 -: WW] <= nominal(j);
        end else begin
            // Every edge: the pipeline registers.
            wq    <= wsel;
            fq    <= f;
            rawq  <= b[NCYC-1:1];
            fin   <= e_last;
            fin_n <= ~e_last;
            pd    <= ptr;
            fin2  <= fin;
            stepq <= step_cyc;
            endq  <= cal_end;
            ptr   <= busy ? ptr >> 1 : (e_start ? ONE0 : ptr);

            // The code accumulator: half an LSB on the first decision edge
            // (its term is 0), then a term an adding edge.
            if (e_first) begin
                al <= HALF;
                ah <= {(AW-WW){1'b0}};
                ac <= 1'b0;
            end else begin
                ah <= ah + ac;
                if (e_add) begin
                    al <= aln;
                    ac <= acn;
                end else
                    ac <= 1'b0;
            end

            // The calibration accumulator: a term on each adding edge of a
            // calibration frame whose decision is 1 (a forced cycle's term
            // is 0); ch takes what it is owed on every edge; loaded when a
            // measurement starts (a normal frame's last decision edge
            // readies it for a calibration).
            if (e_last && !calf) begin
                {ch, cl} <= cinit3;
                cinc     <= 1'b0;
                cdec     <= 1'b0;
            end else if (fin2 && calf && stepq) begin
                {ch, cl} <= cinitn;
                cinc     <= 1'b0;
                cdec     <= 1'b0;
            end else begin
                ch <= chn;
                if (calf && e_add && dk) begin
                    cl   <= cs;
                    cinc <= cco & ~fq;
                    cdec <= ~cco & fq;
                end else begin
                    cinc <= 1'b0;
                    cdec <= 1'b0;
                end
            end

            if (e_start) begin
                sample_n <= 1'b1;
                idle     <= 1'b0;
                done     <= 1'b0;
                calf     <= cal_sample;
            end
            if (e_last) begin
                // Tracking starts; the next frame's calibration state (a
                // normal frame leaves it ready for a calibration).
                sample_n <= 1'b0;
                idle     <= 1'b1;
                if (calf)
                    cal_sample <= ~endq;
                else begin
                    cal_sample <= cal_en & ~cal_done;
                    ci         <= 2'd3;
                    rep        <= {RW{1'b0}};
                    f          <= 1'b0;
                end
            end
            if (!fin_n) begin
                // The result edge: the last term, the results.
                raw    <= {rawq, dlast};
                code_r <= aln[FRAC +: 12];
                csat   <= (|ah) | ac | acn;
                done   <= 1'b1;
                if (!cal_en) cal_done <= 1'b0;
            end
            if (fin2 && calf) begin
                // The edge after a calibration frame's result edge: the
                // accumulator is complete; after the last pair, the
                // measured weight goes to the register of the cycle
                // measured (ci); the next frame's pair and cycle.
                if (stepq) begin
                    for (j = 0; j < NCAL; j = j + 1)
                        if (ci == j) begin
                            wfld[(NCAL-j)*WW-1 -: WW] <= wfield;
                            wneg[NCAL-1-j] <= cfin[CW-1];
                            wovr[NCAL-1-j] <= wover;
                        end
                    rep <= {RW{1'b0}};
                end else if (f)
                    rep <= rep + 1'b1;
                f  <= ~f;
                ci <= ci_n;
                if (endq) cal_done <= 1'b1;
            end
        end
    end
endmodule

// a + b + cin as a Kogge-Stone parallel-prefix adder: log2(N+1) levels of
// generate/propagate pairs. The levels' nets are kept (a synthesis
// attribute): the mapper then maps each level on its own and keeps the
// log depth, where it would otherwise fold the prefix tree back into a
// deep carry chain.
module sar_ks_add #(
    parameter N = 16
) (
    input  wire [N-1:0] a,
    input  wire [N-1:0] b,
    input  wire         cin,
    output wire [N-1:0] s,
    output wire         cout
);
    localparam L = $clog2(N + 1);
    // Index i is bit i-1 of the operands, index 0 the carry in; level l's
    // g and p at index i span indices i-2^l+1 .. i (from 0 where that is
    // below 0), so level L's g at index i is the carry out of bit i-1.
    (* keep *) wire [N:0] g [0:L];
    (* keep *) wire [N:0] p [0:L];
    assign g[0] = {a & b, cin};
    assign p[0] = {a ^ b, 1'b0};
    genvar l, i;
    generate for (l = 0; l < L; l = l + 1) begin : lv
        for (i = 0; i <= N; i = i + 1) begin : bt
            if (i >= (1 << l)) begin : pg
                assign g[l+1][i] = g[l][i] | (p[l][i] & g[l][i-(1<<l)]);
                assign p[l+1][i] = p[l][i] & p[l][i-(1<<l)];
            end else begin : pass
                assign g[l+1][i] = g[l][i];
                assign p[l+1][i] = p[l][i];
            end
        end
    end endgenerate
    assign s    = p[0][N:1] ^ g[L][N-1:0];
    assign cout = g[L][N];
endmodule
