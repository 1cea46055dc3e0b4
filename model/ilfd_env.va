// =============================================================================
// ilfd_env.va  --  amplitude and phase envelope of the divider
// =============================================================================

`include "disciplines.vams"
`include "constants.vams"

module ilfd_env(code0, code1, code2, inject, amp, phase, freq);
    input  code0, code1, code2, inject;
    output amp, phase, freq;
    electrical code0, code1, code2, inject, amp, phase, freq;

// -----------------------------------------------------------------------------
// Operating point
// -----------------------------------------------------------------------------
    parameter real f_in      = 24.125e9 from (0:inf);        // input frequency, Hz
    parameter real vdd       = 1.2      from (0:inf);        // logic high of code and inject
    parameter real seed_rate = 1e3      from [0:inf);        // start seed, V/s

// -----------------------------------------------------------------------------
// Tank by code: free-running frequency, slope S, conductance G_T
// -----------------------------------------------------------------------------
// bfree is the idle injectors' susceptance at the code's free-running
// amplitude, which f1 already holds, so only departures from it move the
// frequency.
    parameter real f1_code0 = 12.5e9 from (0:inf);
    parameter real f1_code1 = 12.4e9 from (0:inf);
    parameter real f1_code2 = 12.3e9 from (0:inf);
    parameter real f1_code3 = 12.1e9 from (0:inf);
    parameter real f1_code4 = 12.0e9 from (0:inf);
    parameter real f1_code5 = 11.8e9 from (0:inf);
    parameter real f1_code6 = 11.7e9 from (0:inf);
    parameter real f1_code7 = 11.6e9 from (0:inf);
    parameter real s_code0  = 1e-12  from (0:inf);
    parameter real s_code1  = 1e-12  from (0:inf);
    parameter real s_code2  = 1e-12  from (0:inf);
    parameter real s_code3  = 1e-12  from (0:inf);
    parameter real s_code4  = 1e-12  from (0:inf);
    parameter real s_code5  = 1e-12  from (0:inf);
    parameter real s_code6  = 1e-12  from (0:inf);
    parameter real s_code7  = 1e-12  from (0:inf);
    parameter real gt_code0 = 2e-3   from (0:inf);
    parameter real gt_code1 = 2e-3   from (0:inf);
    parameter real gt_code2 = 2e-3   from (0:inf);
    parameter real gt_code3 = 2e-3   from (0:inf);
    parameter real gt_code4 = 2e-3   from (0:inf);
    parameter real gt_code5 = 2e-3   from (0:inf);
    parameter real gt_code6 = 2e-3   from (0:inf);
    parameter real gt_code7 = 2e-3   from (0:inf);
    parameter real bfree_code0 = 0;
    parameter real bfree_code1 = 0;
    parameter real bfree_code2 = 0;
    parameter real bfree_code3 = 0;
    parameter real bfree_code4 = 0;
    parameter real bfree_code5 = 0;
    parameter real bfree_code6 = 0;
    parameter real bfree_code7 = 0;

// -----------------------------------------------------------------------------
// Describing functions at eight amplitudes
// -----------------------------------------------------------------------------
// gm is the pair's G_m(A); g0 and gi are the driven injectors' mean and
// injection conductance; gidle is the mean conductance of the injectors with
// the input cut, which takes the place of g0 while the input is muted. b0 and
// bidle are the injectors' susceptances in the same two states. Every entry
// is a departure from the small-signal loads that G_T already holds.
// The amplitudes rise strictly. Below the table the conductances are held
// flat. Above it they fall as 1/A, as a limited current's do, because a flat
// extension lets a strong injection grow the amplitude without bound.
    parameter real a1 = 0.05;
    parameter real a2 = 0.25;
    parameter real a3 = 0.45;
    parameter real a4 = 0.65;
    parameter real a5 = 0.85;
    parameter real a6 = 1.05;
    parameter real a7 = 1.25;
    parameter real a8 = 1.45;
    parameter real gm1 = 5e-3;
    parameter real gm2 = 5e-3;
    parameter real gm3 = 5e-3;
    parameter real gm4 = 5e-3;
    parameter real gm5 = 5e-3;
    parameter real gm6 = 5e-3;
    parameter real gm7 = 5e-3;
    parameter real gm8 = 5e-3;
    parameter real g01 = 0;
    parameter real g02 = 0;
    parameter real g03 = 0;
    parameter real g04 = 0;
    parameter real g05 = 0;
    parameter real g06 = 0;
    parameter real g07 = 0;
    parameter real g08 = 0;
    parameter real gi1 = 1e-3;
    parameter real gi2 = 1e-3;
    parameter real gi3 = 1e-3;
    parameter real gi4 = 1e-3;
    parameter real gi5 = 1e-3;
    parameter real gi6 = 1e-3;
    parameter real gi7 = 1e-3;
    parameter real gi8 = 1e-3;
    parameter real gidle1 = 0;
    parameter real gidle2 = 0;
    parameter real gidle3 = 0;
    parameter real gidle4 = 0;
    parameter real gidle5 = 0;
    parameter real gidle6 = 0;
    parameter real gidle7 = 0;
    parameter real gidle8 = 0;
    parameter real b01 = 0;
    parameter real b02 = 0;
    parameter real b03 = 0;
    parameter real b04 = 0;
    parameter real b05 = 0;
    parameter real b06 = 0;
    parameter real b07 = 0;
    parameter real b08 = 0;
    parameter real bidle1 = 0;
    parameter real bidle2 = 0;
    parameter real bidle3 = 0;
    parameter real bidle4 = 0;
    parameter real bidle5 = 0;
    parameter real bidle6 = 0;
    parameter real bidle7 = 0;
    parameter real bidle8 = 0;

    real bit0, bit1, bit2, on;
    real w1, s, g_t, b_free, w_half;
    real a, psi, g_m, g_0, g_i, b_0, shift, growth, slip;
    real weight;

// -----------------------------------------------------------------------------
// Piecewise-linear table
// -----------------------------------------------------------------------------
    analog function real lookup;
        input x, x1, x2, x3, x4, x5, x6, x7, x8, y1, y2, y3, y4, y5, y6, y7, y8;
        real  x, x1, x2, x3, x4, x5, x6, x7, x8, y1, y2, y3, y4, y5, y6, y7, y8;
        begin
            if (x <= x1)
                lookup = y1;
            else if (x <= x2)
                lookup = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x <= x3)
                lookup = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x <= x4)
                lookup = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else if (x <= x5)
                lookup = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
            else if (x <= x6)
                lookup = y5 + (y6 - y5) * (x - x5) / (x6 - x5);
            else if (x <= x7)
                lookup = y6 + (y7 - y6) * (x - x6) / (x7 - x6);
            else if (x <= x8)
                lookup = y7 + (y8 - y7) * (x - x7) / (x8 - x7);
            else
                lookup = y8 * x8 / x;
        end
    endfunction

// -----------------------------------------------------------------------------
// Logic level, smooth so that Newton sees no step
// -----------------------------------------------------------------------------
    analog function real level;
        input v, high;
        real  v, high;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * high) / (0.02 * high)));
        end
    endfunction

    analog begin

// code weights
        bit0 = level(V(code0), vdd);
        bit1 = level(V(code1), vdd);
        bit2 = level(V(code2), vdd);
        on   = level(V(inject), vdd);

        w1  = 0;
        s   = 0;
        g_t = 0;
        b_free = 0;

        weight = (1 - bit2) * (1 - bit1) * (1 - bit0);
        w1 = w1 + weight * f1_code0;  s = s + weight * s_code0;  g_t = g_t + weight * gt_code0;
        b_free = b_free + weight * bfree_code0;
        weight = (1 - bit2) * (1 - bit1) * bit0;
        w1 = w1 + weight * f1_code1;  s = s + weight * s_code1;  g_t = g_t + weight * gt_code1;
        b_free = b_free + weight * bfree_code1;
        weight = (1 - bit2) * bit1 * (1 - bit0);
        w1 = w1 + weight * f1_code2;  s = s + weight * s_code2;  g_t = g_t + weight * gt_code2;
        b_free = b_free + weight * bfree_code2;
        weight = (1 - bit2) * bit1 * bit0;
        w1 = w1 + weight * f1_code3;  s = s + weight * s_code3;  g_t = g_t + weight * gt_code3;
        b_free = b_free + weight * bfree_code3;
        weight = bit2 * (1 - bit1) * (1 - bit0);
        w1 = w1 + weight * f1_code4;  s = s + weight * s_code4;  g_t = g_t + weight * gt_code4;
        b_free = b_free + weight * bfree_code4;
        weight = bit2 * (1 - bit1) * bit0;
        w1 = w1 + weight * f1_code5;  s = s + weight * s_code5;  g_t = g_t + weight * gt_code5;
        b_free = b_free + weight * bfree_code5;
        weight = bit2 * bit1 * (1 - bit0);
        w1 = w1 + weight * f1_code6;  s = s + weight * s_code6;  g_t = g_t + weight * gt_code6;
        b_free = b_free + weight * bfree_code6;
        weight = bit2 * bit1 * bit0;
        w1 = w1 + weight * f1_code7;  s = s + weight * s_code7;  g_t = g_t + weight * gt_code7;
        b_free = b_free + weight * bfree_code7;

        w1     = `M_TWO_PI * w1;
        w_half = `M_PI * f_in;

// describing functions
        a   = V(amp);
        psi = V(phase);
        g_m = lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, gm1, gm2, gm3, gm4, gm5, gm6, gm7, gm8);
        g_0 = on * lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, g01, g02, g03, g04, g05, g06, g07, g08)
              + (1 - on) * lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, gidle1, gidle2, gidle3, gidle4, gidle5, gidle6, gidle7, gidle8);
        g_i = on * lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, gi1, gi2, gi3, gi4, gi5, gi6, gi7, gi8);
        b_0 = on * lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, b01, b02, b03, b04, b05, b06, b07, b08)
              + (1 - on) * lookup(abs(a), a1, a2, a3, a4, a5, a6, a7, a8, bidle1, bidle2, bidle3, bidle4, bidle5, bidle6, bidle7, bidle8);
        shift = (b_0 - b_free) / s;

// Both states are integrals with zero initial value, so that an operating
// point exists off lock, where the phase has no steady state. The logic
// bench's d_osc runs only after an operating point.

// amplitude: S dA/dt = (G_m - G_T - g0 + g_i cos 2psi) A
        growth = (g_m - g_t - g_0 + g_i * cos(2 * psi)) / s;
        V(amp)   <+ idt(growth * a + seed_rate, 0);

// phase: dpsi/dt = (w1 - shift - w_in/2) - (g_i/S) sin 2psi
        slip = (w1 - shift - w_half) - g_i / s * sin(2 * psi);
        V(phase) <+ idt(slip, 0);

// output frequency, GHz
        V(freq)  <+ (w_half + slip) / `M_TWO_PI * 1e-9;
    end

endmodule
