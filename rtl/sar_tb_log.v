// rtl/sar_tb_log.v -- simulation only, never synthesized: the SAR logic as
// the behavioural bench runs it through d_cosim (Icarus), with logs of
// each conversion.
//
// Ports: those of `sar` in the same order, without wcal (64 bits: wider
// than the 32 bits d_cosim takes a port; the log prints it). d_cosim maps
// its digital vectors onto the top module's ports in declaration order:
// the input vector is the inputs (clk rst_n start comp cal_en trim_en),
// the output vector the outputs (sample b[12..0] done raw[12..0]
// cal_sample code[11..0] cal_done), a bus MSB first.
// The timescale sets the co-simulation's tick (ivlng advances Icarus in
// units of it; without a timescale Icarus never advances). Compile this
// file before sar.v so that sar inherits it. The parameters pass through
// to sar (beh::compile sets NCYC, and for flow/cal.tcl KAVG, with
// iverilog -P).
//
// Logs, written in the simulator's folder when done rises, on the SAR's
// result edge one bit cycle after the conversion's last decision
// ($fstrobe: at the end of that time step, after the registers have
// their new values):
//   sar_raw.txt   one line a conversion: "<time in ps> <raw bits, cycle 0
//                 first>" (every frame, calibration frames included)
//   sar_code.txt  a header "# frac F kavg K cal_low L", then one
//                 line a conversion: "<time in ps> <raw bits> <code>
//                 <frame was a calibration frame 0/1> <cal_done>
//                 <w0> <w1> <w2> <w3>", the weight registers of cycles
//                 0..3 as integers in LSB * 2^F. A calibration frame's
//                 weight and cal_done come on the edge after its result
//                 edge (rtl/sar.v), so they show on the next line: the
//                 last calibration frame's line still has cal_done 0 and
//                 the first normal frame's has the measured weights.

`timescale 1ps/1ps

module sar_tb_log #(
    parameter NCYC = 13,
    parameter FRAC = 4,
    parameter KAVG = 5,
    parameter CAL_LOW = 7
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
    output wire [NCYC-1:0] raw,
    output wire            cal_sample,
    output wire [11:0]     code,
    output wire            cal_done
);
    localparam WW = 12 + FRAC;
    wire [4*WW-1:0] wcal;

    sar #(.NCYC(NCYC), .FRAC(FRAC), .KAVG(KAVG), .CAL_LOW(CAL_LOW)) u_sar (
        .clk(clk), .rst_n(rst_n), .start(start), .comp(comp),
        .cal_en(cal_en), .trim_en(trim_en),
        .sample(sample), .b(b), .done(done), .raw(raw),
        .cal_sample(cal_sample), .code(code), .cal_done(cal_done), .wcal(wcal)
    );

    // Whether the frame now converting is a calibration frame: cal_sample
    // as tracking ends (the last edge may already set the next frame's).
    reg frame_cal = 1'b0;
    always @(negedge sample) frame_cal = cal_sample;

    integer log, clog;
    initial begin
        log = $fopen("sar_raw.txt");
        clog = $fopen("sar_code.txt");
        $fdisplay(clog, "# frac %0d kavg %0d cal_low %0d", FRAC, KAVG, CAL_LOW);
    end
    always @(posedge done) begin
        $fstrobe(log, "%0t %b", $time, raw);
        $fstrobe(clog, "%0t %b %0d %0d %0d %0d %0d %0d %0d", $time, raw, code, frame_cal, cal_done,
                 wcal[4*WW-1 -: WW], wcal[3*WW-1 -: WW], wcal[2*WW-1 -: WW], wcal[WW-1 -: WW]);
    end
endmodule
