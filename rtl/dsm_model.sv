`timescale 1ns / 1ps
`default_nettype none

// Real-number model of the second-order CIFF modulator: x1 += c1 (u - v), x2 += c2 x1,
// y = u + a1 x1 + a2 x2, v = sign(y). Each integrator leaks by its OTA's gain at the present
// output level, reaches only part of its step in the transfer (slew, then exponential settling)
// and clips at the OTA's swing. The first integrator adds the input offset and a seeded Gaussian
// noise; the comparator adds its offset. As in the circuit, the decision and both transfers happen
// at the CLK fall, so d is steady at every CLK rise. The defaults give the ideal loop.
module dsm_model #(
    parameter int  SEED = 1,

    parameter real C1 = 0.25,
    parameter real C2 = 0.5,
    parameter real A1 = 8.0,
    parameter real A2 = 8.0,

    // OTA gain (V/V) near zero output and at the swing edge (V differential), where the state clips
    parameter real GAIN1 = 1.0e30,
    parameter real GAIN1_SWING = 1.0e30,
    parameter real SWING1 = 1.0e30,
    parameter real GAIN2 = 1.0e30,
    parameter real GAIN2_SWING = 1.0e30,
    parameter real SWING2 = 1.0e30,

    // transfer: closed-loop time constant (s), slew rate (V/s) and time available (s)
    parameter real TAU1 = 0.0,
    parameter real SLEW1 = 1.0e30,
    parameter real TAU2 = 0.0,
    parameter real SLEW2 = 1.0e30,
    parameter real T_TRANSFER = 0.9e-6,

    // input offset and rms noise a sample (V, input-referred), comparator offset referred to y (V)
    parameter real VOS = 0.0,
    parameter real NOISE = 0.0,
    parameter real VOS_COMP = 0.0
) (
    input  logic clk,   // CLK; one bit per rising edge, OUT valid at CLK rising
    input  logic rst,   // integrators held at zero while high (the sequencer's int_rst)
    input  real  u,     // differential input in units of full scale (1.0 = 1 V peak)
    output logic d      // bitstream, 1 = positive
);

    real x1;
    real x2;
    real y;
    longint unsigned state = 64'(SEED);

    // splitmix64
    function automatic longint unsigned draw();
        longint unsigned z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // uniform in (0, 1], 53 bits
    function automatic real uniform();
        return (real'(draw() >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller
    function automatic real gauss();
        real radius;
        radius = $sqrt(-2.0 * $ln(uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // part of a step reached in T_TRANSFER: the output slews while the step exceeds slew * tau
    function automatic real settle(input real step, input real tau, input real slew);
        real size;
        real t_slew;
        if (tau <= 0.0)
            return step;
        size = (step < 0.0) ? -step : step;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-T_TRANSFER / tau));
        t_slew = size / slew - tau;
        if (t_slew >= T_TRANSFER)
            size = slew * T_TRANSFER;
        else
            size = size - slew * tau * $exp(-(T_TRANSFER - t_slew) / tau);
        return (step < 0.0) ? -size : size;
    endfunction

    // One transfer of a switched-capacitor integrator with OTA gain A:
    // x[n+1] = (1 + 1/A) / (1 + (1 + c)/A) x[n] + c in / (1 + (1 + c)/A).
    // 1/A moves from its value at zero output to that at the swing edge as (x / swing)^2.
    function automatic real integrate(input real x, input real c, input real in, input real gain,
                                      input real gain_swing, input real swing, input real tau,
                                      input real slew);
        real level;
        real inverse;
        real target;
        real next;
        level = (x * x) / (swing * swing);
        if (level > 1.0)
            level = 1.0;
        inverse = 1.0 / gain + (1.0 / gain_swing - 1.0 / gain) * level;
        target = ((1.0 + inverse) * x + c * in) / (1.0 + (1.0 + c) * inverse);
        next = x + settle(target - x, tau, slew);
        if (next > swing)
            next = swing;
        if (next < -swing)
            next = -swing;
        return next;
    endfunction

    initial d = 1'b0;

    always_comb y = u + A1 * x1 + A2 * x2 - VOS_COMP;

    always @(negedge clk or posedge rst) begin
        if (rst) begin
            x1 <= 0.0;
            x2 <= 0.0;
        end else begin
            d <= (y >= 0.0);
            x1 <= integrate(x1, C1, u + VOS + NOISE * gauss() - ((y >= 0.0) ? 1.0 : -1.0), GAIN1,
                            GAIN1_SWING, SWING1, TAU1, SLEW1);
            x2 <= integrate(x2, C2, x1, GAIN2, GAIN2_SWING, SWING2, TAU2, SLEW2);
        end
    end

endmodule

`default_nettype wire
