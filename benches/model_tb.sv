`timescale 1ns / 1ps
`default_nettype none

// Runs dsm_model on u = U_DC + AMPLITUDE sin(2 pi CYCLES n / CLOCKS) for CLOCKS clocks after one
// clock of reset, and writes the bit read at each CLK rise to +bits=FILE, one a line. Parameters
// come from the iverilog command line (-Pmodel_tb.NAME=VALUE).
module model_tb #(
    parameter int  CLOCKS = 131072,
    parameter real U_DC = 0.0,
    parameter real AMPLITUDE = 0.0,
    parameter int  CYCLES = 0,
    parameter real PERIOD_NS = 1953.125,

    parameter int  SEED = 1,
    parameter real C1 = 0.25,
    parameter real C2 = 0.5,
    parameter real A1 = 8.0,
    parameter real A2 = 8.0,
    parameter real GAIN1 = 1.0e30,
    parameter real GAIN1_SWING = 1.0e30,
    parameter real SWING1 = 1.0e30,
    parameter real GAIN2 = 1.0e30,
    parameter real GAIN2_SWING = 1.0e30,
    parameter real SWING2 = 1.0e30,
    parameter real TAU1 = 0.0,
    parameter real SLEW1 = 1.0e30,
    parameter real TAU2 = 0.0,
    parameter real SLEW2 = 1.0e30,
    parameter real T_TRANSFER = 0.9e-6,
    parameter real VOS = 0.0,
    parameter real NOISE = 0.0,
    parameter real VOS_COMP = 0.0
);

    logic  clk = 1'b0;
    logic  rst = 1'b1;
    logic  d;
    real   u = U_DC;
    string path;
    int    fd;

    dsm_model #(
        .SEED(SEED), .C1(C1), .C2(C2), .A1(A1), .A2(A2),
        .GAIN1(GAIN1), .GAIN1_SWING(GAIN1_SWING), .SWING1(SWING1),
        .GAIN2(GAIN2), .GAIN2_SWING(GAIN2_SWING), .SWING2(SWING2),
        .TAU1(TAU1), .SLEW1(SLEW1), .TAU2(TAU2), .SLEW2(SLEW2), .T_TRANSFER(T_TRANSFER),
        .VOS(VOS), .NOISE(NOISE), .VOS_COMP(VOS_COMP)
    ) dut (
        .clk(clk), .rst(rst), .u(u), .d(d)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "model_tb: no +bits=FILE");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "model_tb: cannot write %s", path);

        // reset released just after a rise, as the sequencer does
        @(posedge clk);
        @(posedge clk);
        #1 rst = 1'b0;

        for (int n = 0; n < CLOCKS; n++) begin
            u = U_DC + AMPLITUDE * $sin(6.283185307179586 * CYCLES * n / CLOCKS);
            @(posedge clk);
            $fwrite(fd, "%b\n", d);
        end
        $fclose(fd);
        $finish;
    end

endmodule

`default_nettype wire
