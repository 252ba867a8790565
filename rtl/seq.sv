// seq: wake-up sequencer and overload detector, the only logic of the fresh-wake macro.
//
// Every flop is cleared while pd is high or the bias is not good, so a supply ramp or a PD pulse of
// any length restarts the sequence and drops READY at once. After the clear we synchronise bok,
// hold the integrators in reset for N_BIAS clocks and raise READY N_BLANK clocks after their
// release. While the loop runs, K equal bits of d in a row reset the integrators for one clock,
// and READY stays low through that clock and the N_BLANK clocks after it, as at wake-up.
`timescale 1ns / 1ps
`default_nettype none

module seq #(
    parameter int N_BIAS  = 1,
    parameter int N_BLANK = 3,
    // Runs of equal bits reach 14 within the stable range of the ideal loop (0.77 FS and steps
    // across it) and stay there with 10% coefficient errors. 20 leaves 6 bits for circuit errors
    // and still trips on DC inputs above 0.86 to 0.88 FS.
    parameter int K       = 20
) (
    input  logic clk,
    input  logic pd,
    input  logic bok,
    input  logic d,
    output logic bias_en,
    output logic int_rst,
    output logic chop_en,
    output logic clk_en,
    output logic ready
);
    localparam int W = $clog2(N_BIAS + N_BLANK + 1) + 1;
    localparam int R = $clog2(K + 1);

    logic         clear;
    logic [1:0]   bok_sync;
    logic [W-1:0] count;     // clocks since the synchronised bok or the last overload
    logic         run;       // integrator reset released
    logic         flush;     // one-clock integrator reset after an overload
    logic         d_last;
    logic [R-1:0] same;      // equal bits in a row, ending with d_last
    logic         overload;

    assign bias_en = ~pd;
    assign clear   = pd | ~bok;

    // The bit of the reset clock is not counted, so a run starts again from the first bit
    // that the restarted loop makes.
    assign overload = run && !flush && same == R'(K - 1) && d == d_last;

    always_ff @(posedge clk or posedge clear) begin
        if (clear) begin
            bok_sync <= 2'b00;
            count    <= '0;
            run      <= 1'b0;
            ready    <= 1'b0;
            flush    <= 1'b0;
            d_last   <= 1'b0;
            same     <= '0;
        end else begin
            bok_sync <= {bok_sync[0], 1'b1};
            flush    <= overload;
            d_last   <= d;

            // wake-up count, taken back to the reset's release by an overload
            if (overload) count <= W'(N_BIAS - 1);
            else if (bok_sync[1] && count != W'(N_BIAS + N_BLANK)) count <= count + 1'b1;
            if (bok_sync[1] && count == W'(N_BIAS - 1)) run <= 1'b1;
            if (overload) ready <= 1'b0;
            else if (bok_sync[1] && count == W'(N_BIAS + N_BLANK - 1)) ready <= 1'b1;

            // run of equal bits
            if (!run || flush || overload) same <= '0;
            else if (same != '0 && d == d_last) same <= same + 1'b1;
            else same <= R'(1);
        end
    end

    assign int_rst = ~run | flush;
    assign chop_en = run;
    assign clk_en  = run;
endmodule

`default_nettype wire
