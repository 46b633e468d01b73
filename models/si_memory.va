// Behavioural model of the si_memory switched-current memory cell: sample, hold and output of a current.
//
// Sample: while phi1 is high the input pin takes its current into a resistance rin about the node voltage v0,
// and while phi1a is high (the gate switch closed) the held current follows that current with the time
// constant tau. Hold: once phi1a falls the held current stays. Output: while phi2 is high the output pin sinks
// gain times the held current, less offset, so the current out of the output pin is -gain * i_in + offset, as
// the transfer bench measures it. The ibias pin is a diode of vsg from vdd with conductance gdiode, and vdd
// feeds ratio times the reference current to vss besides. The stored noise enters the held current through a
// white source whose density gives a held-current sigma of noise (for a .noise analysis; a transient does not
// draw it). Parameters are fitted by alkmirrorkit.sizing.model (make model) from the transfer and settle
// benches; the values below are placeholders that a .model card overrides.
`include "disciplines.vams"
`include "constants.vams"

module si_memory_va(iin, iout, ibias, phi1, phi1a, phi2, vdd, vss);
    inout iin, iout, ibias, phi1, phi1a, phi2, vdd, vss;
    electrical iin, iout, ibias, phi1, phi1a, phi2, vdd, vss;
    electrical held;

    parameter real gain = 1.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real tau = 4e-9 from (0:inf);
    parameter real rin = 25e3 from (0:inf);
    parameter real v0 = 0.45;
    parameter real vsg = 0.55;
    parameter real gdiode = 1e-3 from (0:inf);
    parameter real ratio = 12.0 from [0:inf);
    parameter real noise = 0.0 from [0:inf);
    parameter real vslope = 0.02 from (0:inf);
    parameter real gleak = 1e-12 from (0:inf);

    real half, s_in, s_track, s_out, i_in, i_bias, scale;

    analog begin
        half = 0.5 * V(vdd, vss);
        // smooth switches: 0 when the clock is low, 1 when high
        s_in = 1.0 / (1.0 + exp(-(V(phi1, vss) - half) / vslope));
        s_track = 1.0 / (1.0 + exp(-(V(phi1a, vss) - half) / vslope));
        s_out = 1.0 / (1.0 + exp(-(V(phi2, vss) - half) / vslope));

        // input: the pin's current into the cell while the input switch is closed
        i_in = s_in * (V(iin, vss) - v0) / rin;
        I(iin, vss) <+ i_in + gleak * V(iin, vss);

        // held current as the voltage of node held, 1 V a uA: tau dV/dt = track * (i_in - V)
        scale = 1e6;
        I(held, vss) <+ tau * ddt(V(held, vss));
        I(held, vss) <+ (s_track + 1e-9) * (V(held, vss) - scale * i_in);
        I(held, vss) <+ white_noise(4.0 * tau * (scale * noise) * (scale * noise), "stored");

        // output: the held current, scaled, while the output switch is closed
        I(iout, vss) <+ s_out * (gain * V(held, vss) / scale - offset) + gleak * V(iout, vss);

        // bias: a diode from vdd at the ibias pin, and the cell's current in proportion to it
        i_bias = gdiode * (V(vdd, ibias) - vsg);
        I(vdd, ibias) <+ i_bias;
        I(vdd, vss) <+ ratio * i_bias;
        I(phi1, vss) <+ gleak * V(phi1, vss);
        I(phi1a, vss) <+ gleak * V(phi1a, vss);
        I(phi2, vss) <+ gleak * V(phi2, vss);
    end
endmodule
