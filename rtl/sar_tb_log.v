// rtl/sar_tb_log.v -- simulation only, never synthesized: the SAR logic as
// the behavioural bench runs it through d_cosim (Icarus), with a log of the
// raw decisions of each conversion.
//
// Same ports in the same order as `sar`, because d_cosim maps its digital
// vectors onto the top module's ports in declaration order: the input
// vector is the inputs (clk rst_n start comp cal_en trim_en), the output
// vector the outputs (sample b[12..0] done raw[12..0]), a bus MSB first.
// The timescale sets the co-simulation's tick (ivlng advances Icarus in
// units of it; without a timescale Icarus never advances). Compile this
// file before sar.v so that sar inherits it.
//
// Log: one line a conversion, "<time in ps> <raw bits, cycle 0 first>",
// written to sar_raw.txt in the simulator's folder when done rises
// ($fstrobe: at the end of that time step, after raw has its new value).

`timescale 1ps/1ps

module sar_tb_log #(
    parameter NCYC = 13
) (
    input  wire            clk,
    input  wire            rst_n,
    input  wire            start,
    input  wire            comp,
    input  wire            cal_en,
    input  wire            trim_en,
    output wire            sample,
    output wire [NCYC-1:0] b,
    output wire            done,
    output wire [NCYC-1:0] raw
);
    sar #(.NCYC(NCYC)) u_sar (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .cal_en(cal_en), .trim_en(trim_en),
        .sample(sample), .b(b), .done(done), .raw(raw)
    );

    integer log;
    initial log = $fopen("sar_raw.txt");
    always @(posedge done) $fstrobe(log, "%0t %b", $time, raw);
endmodule
