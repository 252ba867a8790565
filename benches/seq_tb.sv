// seq_tb: the sequencer against its reference sequence, with the model closing the loop on d.
`timescale 1ns / 1ps
`default_nettype none

module seq_tb;
    localparam int N_BIAS  = 1;
    localparam int N_BLANK = 3;
    localparam int K       = 20;

    localparam realtime TS      = 1953.125;
    localparam realtime BOK_ON  = 300.0;
    localparam realtime BOK_OFF = 50.0;
    localparam real     U_LIMIT = 0.77;
    localparam int      LIMIT_CLOCKS = 20000;
    localparam int      STEP_CLOCKS  = 2000;

    logic clk = 1'b0;
    logic pd;
    logic power;
    logic bok;
    logic clear;
    real  u = 0.1;
    logic d_model;
    logic d;
    logic rst_model;
    logic bias_en, int_rst, chop_en, clk_en, ready;

    int failures = 0;
    int reported = 0;
    string phase = "ramp";

    always #(TS / 2) clk = ~clk;

    // Bias model: BOK rises 300 ns after PD falls and falls 50 ns after PD rises, so a 1 ns PD
    // pulse leaves BOK high and the sequencer sees the pulse on pd alone.
    assign #(BOK_ON, BOK_OFF) bok = power & ~pd;
    assign clear = pd | ~bok;

    // OUT and INT_RST reach their loads 1 ns after the clock, as in the circuit, so neither the
    // sequencer nor the model samples a value that changes on the same edge.
    assign #1 d = d_model;
    assign #1 rst_model = int_rst;

    seq dut (
        .clk    (clk),
        .pd     (pd),
        .bok    (bok),
        .d      (d),
        .bias_en(bias_en),
        .int_rst(int_rst),
        .chop_en(chop_en),
        .clk_en (clk_en),
        .ready  (ready)
    );

    dsm_model model (
        .clk(clk),
        .rst(rst_model),
        .u  (u),
        .d  (d_model)
    );

    // Reference sequence, counted in clock edges since the clear ended. The integrator reset
    // ends at edge 2 + N_BIAS (two synchroniser edges, then N_BIAS), or one edge after an
    // overload, and READY follows N_BLANK edges later. Bits of d count from the edge after the
    // reset ends.
    int   edges = 0;
    int   loop_start = 2 + N_BIAS;
    int   run_length = 0;
    logic last_bit = 1'b0;
    bit   measuring = 1'b0;
    int   longest_run = 0;

    function automatic void restart();
        edges      = 0;
        loop_start = 2 + N_BIAS;
        run_length = 0;
    endfunction

    always @(posedge clear) restart();

    always @(posedge clk) begin
        if (clear !== 1'b0) begin
            restart();
        end else begin
            edges++;
            if (edges > loop_start) begin
                run_length = (run_length > 0 && d === last_bit) ? run_length + 1 : 1;
                last_bit   = d;
                if (measuring && run_length > longest_run) longest_run = run_length;
                if (run_length == K) begin
                    loop_start = edges + 1;
                    run_length = 0;
                end
            end
        end
    end

    // compare every output with the reference
    bit checking = 1'b0;

    task automatic check(input string where);
        logic [4:0] want;
        logic [4:0] got;
        logic       awake;
        if (!checking) return;
        awake   = clear === 1'b0;
        want[4] = ~pd;
        want[3] = !awake || edges < loop_start;
        want[2] = awake && edges >= 2 + N_BIAS;
        want[1] = want[2];
        want[0] = awake && edges >= loop_start + N_BLANK;
        got     = {bias_en, int_rst, chop_en, clk_en, ready};
        if (got !== want) begin
            failures++;
            if (reported < 20) begin
                reported++;
                $display("%0.3f ns, %s, %s: bias_en int_rst chop_en clk_en ready = %b, expected %b",
                         $realtime, phase, where, got, want);
            end
        end
    endtask

    always @(posedge clk) begin
        #1;
        check("after rise");
    end

    always @(negedge clk) check("at fall");

    always @(pd or bok) begin
        #0.001;
        check("pd or bok");
    end

    always @(bias_en or int_rst or chop_en or clk_en or ready) begin
        #0.001;
        check("output change");
    end

    // The reference can't tell whether an edge that coincides with the clear counts, so the
    // stimulus must keep them apart.
    realtime edge_time  = -1.0;
    realtime clear_time = -2.0;

    always @(posedge clk) edge_time = $realtime;
    always @(clear) clear_time = $realtime;

    always @(edge_time or clear_time) begin
        if (checking && edge_time == clear_time) begin
            failures++;
            $display("%0.3f ns, %s: the clear changed on a clock edge", $realtime, phase);
        end
    end

    // integrator resets by the overload detector, seen at the sequencer's pins
    int flushes = 0;

    always @(posedge clk) begin
        #1;
        if (int_rst === 1'b1 && chop_en === 1'b1) flushes++;
    end

    // stimulus
    task automatic await_ready(input int limit);
        int n;
        n = 0;
        while (ready !== 1'b1 && n < limit) begin
            @(posedge clk);
            #2;
            n++;
        end
        if (ready !== 1'b1) begin
            failures++;
            $display("%0.3f ns, %s: READY not high within %0d clocks", $realtime, phase, limit);
        end
    endtask

    task automatic pd_pulse(input realtime offset, input realtime width);
        @(posedge clk);
        #(offset);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    task automatic hold_level(input real level, input int n);
        u = level;
        repeat (n) @(posedge clk);
    endtask

    task automatic overload(input real level, input real back, input string name);
        int earlier;
        phase  = name;
        earlier = flushes;
        hold_level(level, 8 * K);
        if (flushes == earlier) begin
            failures++;
            $display("%s: the detector never reset the integrators", phase);
        end
        u = back;
        await_ready(2 * K + N_BLANK + 2);
        earlier = flushes;
        repeat (STEP_CLOCKS) @(posedge clk);
        if (flushes != earlier || ready !== 1'b1) begin
            failures++;
            $display("%s: no steady READY at half scale (%0d resets)", phase, flushes - earlier);
        end
    endtask

    // pulse starts after a rising edge: just after it, mid-high, either side of the fall,
    // mid-low and just before the next rise
    realtime offsets[6] = '{2.0, TS / 4, TS / 2 - 2.0, TS / 2 + 2.0, 3 * TS / 4, TS - 2.0};
    realtime widths[3]  = '{1.0, 100.0, 1000.0};
    real     levels[7]  = '{U_LIMIT, -U_LIMIT, 0.0, U_LIMIT, 0.0, -U_LIMIT, U_LIMIT};
    int      flushes_before;

    initial begin
        if (dut.N_BIAS != N_BIAS || dut.N_BLANK != N_BLANK || dut.K != K) begin
            failures++;
            $display("the sequencer's parameters differ from the bench's");
        end

        // supply ramp: inputs unknown, then PD low with the bias not yet good, BOK late
        power = 1'bx;
        pd    = 1'bx;
        #10;
        power = 1'b0;
        pd    = 1'b0;
        #90;
        checking = 1'b1;
        #4900;
        power = 1'b1;
        await_ready(2 + N_BIAS + N_BLANK + 2);
        repeat (50) @(posedge clk);

        // PD pulses at each clock phase while READY is high
        phase = "pd pulses";
        foreach (widths[w]) begin
            foreach (offsets[k]) begin
                pd_pulse(offsets[k], widths[w]);
                await_ready(2 + N_BIAS + N_BLANK + 3);
                repeat (3 + k) @(posedge clk);
            end
        end

        // PD pulses during the wake-up sequence, 1 to 7 clocks after the clear ends
        phase = "pd pulses while waking";
        for (int j = 1; j <= 7; j++) begin
            foreach (widths[w]) begin
                pd_pulse(TS / 4, 1000.0);
                @(negedge clear);
                repeat (j - 1) @(posedge clk);
                pd_pulse(3 * TS / 4, widths[w]);
                await_ready(2 + N_BIAS + N_BLANK + 3);
                repeat (5) @(posedge clk);
            end
        end

        // the stable limit, held and stepped: no overload may be seen
        phase = "stable limit";
        flushes_before = flushes;
        measuring = 1'b1;
        hold_level(U_LIMIT, LIMIT_CLOCKS);
        hold_level(-U_LIMIT, LIMIT_CLOCKS);
        foreach (levels[i]) hold_level(levels[i], STEP_CLOCKS);
        measuring = 1'b0;
        if (flushes != flushes_before) begin
            failures++;
            $display("stable limit: %0d integrator resets by the overload detector",
                     flushes - flushes_before);
        end
        if (ready !== 1'b1) begin
            failures++;
            $display("stable limit: READY low at the end");
        end

        // full-scale overload of each sign, then back to half scale
        overload(1.0, 0.5, "overload +1.0 FS");
        overload(-1.0, -0.5, "overload -1.0 FS");

        // the bias lost without PD
        phase = "bias lost";
        @(posedge clk);
        #(TS / 3);
        power = 1'b0;
        #2000;
        power = 1'b1;
        await_ready(2 + N_BIAS + N_BLANK + 3);
        repeat (20) @(posedge clk);

        $display("longest_run_at_limit = %0d", longest_run);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule

`default_nettype wire
