// ============================================================================
// lf_filter.va    state equations of the Frey log-domain core
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Node voltages are taken from the lifted node, and each is offset so that a
// compound junction carrying I0 reads 0 V. A compound device (two junction
// arrays in series) then carries i0*exp(v/(2*nfut)), and half of one array's
// base-emitter parasitic lies across it.

module lf_filter(in, out, en);
    inout in, out;
    input en;
    electrical in, out, en;
    electrical n_c1, n_c2, d, f;
    electrical lift;
    ground lift;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    parameter real i0   = 50e-9    from (0:inf);
    parameter real c1   = 8.21e-12 from (0:inf);
    parameter real c2   = 31.75e-12 from (0:inf);
    parameter real cpar = 0.28e-12 from [0:inf);
    parameter real nfut = 26.68e-3 from (0:inf);
    parameter real sink    = 1 from (0:inf);
    parameter real divider = 1 from (0:inf);
    parameter real ven  = 0.6;

    real bias, i2, i4, i6, iout, vj;

    analog begin
        vj = 2 * nfut;

        // enable, smooth for the solver
        bias = i0 * 0.5 * (1 + tanh((V(en) - ven) / 0.01)) + i0 * 1e-6;

        // loop 1
        i2   = i0 * limexp((V(in) - V(n_c2)) / vj);
        i4   = i0 * limexp((V(d) - V(n_c1)) / vj);
        iout = i0 * limexp((V(f)) / vj);

        // loop 2 divider, I6 = 2 I0 I0 / I4
        i6 = 2 * divider * bias * bias / (i4 + 1e-18);

        // Q1, input diode
        I(in, lift) <+ i0 * limexp((V(in)) / vj);
        I(in, lift) <+ 0.5 * cpar * ddt(V(in));
        I(in, n_c2) <+ 0.5 * cpar * ddt(V(in, n_c2));

        // Q3, diode fed by I0
        I(d, lift) <+ -bias;
        I(d, n_c2) <+ i0 * limexp((V(d) - V(n_c2)) / vj);
        I(d, n_c2) <+ 0.5 * cpar * ddt(V(d, n_c2));
        I(d, n_c1) <+ 0.5 * cpar * ddt(V(d, n_c1));

        // Q7, diode fed by I0
        I(f, lift) <+ -bias;
        I(f, n_c1) <+ i0 * limexp((V(f) - V(n_c1)) / vj);
        I(f, n_c1) <+ 0.5 * cpar * ddt(V(f, n_c1));
        I(f, lift) <+ 0.5 * cpar * ddt(V(f));

        // C1 node: Q4 and Q7 in, 2 I0 out
        I(n_c1, lift) <+ -i4;
        I(n_c1, lift) <+ 2 * sink * bias;
        I(n_c1, lift) <+ c1 * ddt(V(n_c1));

        // C2 node: Q2 and Q3 in, Q6 out
        I(n_c2, lift) <+ -i2;
        I(n_c2, lift) <+ i6;
        I(n_c2, lift) <+ c2 * ddt(V(n_c2));

        // Q8, output
        I(out, lift) <+ iout;
    end

endmodule
