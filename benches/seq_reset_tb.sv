// seq_reset_tb: no output of the co-simulated sequencer may be X or Z once PD has been high.
`timescale 1ns / 1ps
`default_nettype none

module seq_reset_tb;
    localparam realtime TS = 1953.125;

    logic       clk = 1'b0;
    logic       pd;
    logic       bok;
    logic       d;
    logic       bit_value = 1'b0;
    logic [4:0] outs;
    int         unknown = 0;
    int         seed = 7;
    bit         armed = 1'b0;
    bit         seen_ready = 1'b0;
    bit         seen_flush = 1'b0;

    always #(TS / 2) clk = ~clk;

    seq_cosim dut (
        .ins ({clk, pd, bok, d}),
        .outs(outs)
    );

    // OUT is unknown until the quantizer is clocked (clk_en)
    always @(outs[1] or bit_value) d = outs[1] === 1'b1 ? bit_value : 1'bx;

    task automatic look();
        if (!armed) return;
        for (int i = 0; i < 5; i++) begin
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown++;
        end
        if (outs[0] === 1'b1) seen_ready = 1'b1;
        if (outs[3] === 1'b1 && outs[2] === 1'b1) seen_flush = 1'b1;
    endtask

    always @(posedge clk) begin
        #1;
        look();
    end

    always @(negedge clk) look();

    always @(pd or bok or outs) begin
        #0.001;
        look();
    end

    // random bits, with a run of ones long enough for the overload detector
    task automatic random_bits(input int n);
        repeat (n) begin
            @(posedge clk);
            #5;
            bit_value = $random(seed);
        end
    endtask

    initial begin
        // supply off: every input unknown, then PD high with the bias not good
        #100;
        pd = 1'b1;
        #0.5;
        armed = 1'b1;
        #3000;
        bok = 1'b0;

        // release: bias good first, then PD low
        #5000;
        bok = 1'b1;
        #2000.3;
        pd = 1'b0;
        random_bits(100);
        bit_value = 1'b1;
        repeat (40) @(posedge clk);
        random_bits(100);

        // a short PD pulse, then one that takes BOK with it
        #300;
        pd = 1'b1;
        #1;
        pd = 1'b0;
        random_bits(20);
        #100;
        pd = 1'b1;
        #50;
        bok = 1'b0;
        #950;
        pd = 1'b0;
        #300;
        bok = 1'b1;
        random_bits(50);

        if (!seen_ready || !seen_flush) $fatal(1, "the reset test never reached READY or an overload");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule

`default_nettype wire
