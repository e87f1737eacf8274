// rtl/sar.v -- SAR logic of disar-rc (issue 6, item 3).
// Plain synthesizable Verilog-2005: no delays, no system tasks. Yosys maps
// it to sky130_fd_sc_hd or sg13g2_stdcell.
//
// One conversion is NCYC decision cycles of the bit clock clk:
//   - While `sample` is 1 the converter tracks its input (the DAC control b
//     is all 0). A rising clk edge that sees `start` = 1 ends tracking:
//     sample falls and cycle 0's trial is set, b[NCYC-1] = 1.
//   - Cycle k (k = 0 .. NCYC-1) holds b[NCYC-1-k] = 1 as the trial. The
//     comparator decides during the cycle; the next rising edge keeps the
//     bit if comp = 1 (input above the DAC's trial level), clears it
//     otherwise, and sets the next cycle's trial.
//   - The edge that takes the last decision writes the NCYC decisions to
//     raw (raw[NCYC-1] is cycle 0's), raises done and sample, and clears b.
//     raw holds them until the next conversion ends; done stays 1 until
//     the next conversion starts.
// So a conversion takes NCYC+1 rising edges: the one that ends tracking
// and NCYC that take decisions; the last of them also starts tracking.
// start may be a level or a pulse: it is looked at only while tracking.
//
// The converter has one redundant decision (13 decisions for 12 bits):
// the decision weights live in the digital correction that turns raw into
// a code (code = sum raw_k * W_k, clipped to the code range), not here;
// this logic only needs the number of cycles, NCYC.
//
// Hooks, tied 0 for now (issue 6); they will:
//   cal_en  foreground weight calibration: the top capacitors are forced
//           (their b bits held at a fixed pattern instead of trialled) and
//           the lower cycles convert the charge they leave, so that the raw
//           words measure each top capacitor's weight in terms of the lower
//           bits; the weights found become the digital correction.
//   trim_en comparator offset trim: instead of a conversion, each cycle
//           steps the 5-bit capacitive trim of the latch nodes by one
//           successive-approximation step on the comparator's decision at
//           zero differential input, and holds the trim word found.
// Neither changes the conversion described above while it is 0.

module sar #(
    parameter NCYC = 13
) (
    input  wire            clk,
    input  wire            rst_n,
    input  wire            start,
    input  wire            comp,
    input  wire            cal_en,
    input  wire            trim_en,
    output reg             sample,
    output reg  [NCYC-1:0] b,
    output reg             done,
    output reg  [NCYC-1:0] raw
);
    // One-hot pointer to the cycle whose trial is on the DAC; 0 while tracking.
    reg [NCYC-1:0] ptr;

    // The DAC word with the current trial resolved by comp.
    wire [NCYC-1:0] kept = comp ? b : (b & ~ptr);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b1;
            done   <= 1'b0;
            b      <= {NCYC{1'b0}};
            ptr    <= {NCYC{1'b0}};
            raw    <= {NCYC{1'b0}};
        end else if (sample) begin
            if (start) begin
                sample <= 1'b0;
                done   <= 1'b0;
                ptr    <= {1'b1, {(NCYC-1){1'b0}}};
                b      <= {1'b1, {(NCYC-1){1'b0}}};
            end
        end else if (ptr[0]) begin
            raw    <= kept;
            done   <= 1'b1;
            sample <= 1'b1;
            ptr    <= {NCYC{1'b0}};
            b      <= {NCYC{1'b0}};
        end else begin
            ptr <= ptr >> 1;
            b   <= kept | (ptr >> 1);
        end
    end
endmodule
