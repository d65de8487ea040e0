// Behavioural model of the ilmatch LNA with its three board coils and gate resistor.
`include "constants.vams"
`include "disciplines.vams"

module ilmatch(rf, out, gnd);
    inout rf, out, gnd;
    electrical rf, out, gnd;
    electrical lg_end, rfin, g, s, x, d, ls_end, ld_end;

    // BOARD
    parameter real lgate = 8.0e-9;
    parameter real lsource = 0.7e-9;
    parameter real ldrain = 3.4e-9;
    parameter real coil_q = 10;
    parameter real coil_w0 = 1.5331e10;       // coil loss w0*L/Q, fixed at f0
    parameter real rg = 1.72;                 // M1's gate fingers

    // INPUT NETWORK
    parameter real cpad = 0;                  // rfin to ground
    parameter real cdc = 1.6e-12;             // series DC block
    parameter real cgs = 0.4e-12;             // M1 gate to source, with Cex
    parameter real cgm = 0;                   // source to gate, beyond cgs
    parameter real csh = 0.1e-12;             // gate shunt, Miller Cgd1 and wire
    parameter real cs = 0;                    // source to ground
    parameter real gsh = 1e-4;                // gate shunt conductance, RB
    parameter real n_gate = 0;                // A^2/Hz, RB and the bias behind it

    // M1
    parameter real id1 = 2.2e-3;              // bias current
    parameter real g1 = 40e-3;
    parameter real g2 = 0;                    // A/V^2
    parameter real g3 = 0;                    // A/V^3
    parameter real gmb = 0;
    parameter real n_m1 = 0;                  // A^2/Hz, channel noise

    // CASCODE NODE
    parameter real gm2 = 40e-3;
    parameter real go2 = 0;                   // M2's drain conductance
    parameter real m2_xx = 0;                 // M2's current, terms in V(x) and V(d)
    parameter real m2_xd = 0;
    parameter real m2_dd = 0;
    parameter real m2_xxx = 0;
    parameter real m2_xxd = 0;
    parameter real m2_xdd = 0;
    parameter real m2_ddd = 0;
    parameter real gmd = 0;                   // MD to AC ground, on in HL only
    parameter real md2 = 0;                   // A/V^2
    parameter real md3 = 0;                   // A/V^3
    parameter real cx = 0.1e-12;
    parameter real n_md = 0;                  // A^2/Hz, MD's channel noise

    // TANK
    parameter real gp = 5e-3;                 // RQ, M2 (halved by MD in HL), the follower
    parameter real cp = 1e-12;
    parameter real n_m2 = 0;                  // A^2/Hz at the drain
    parameter real n_rq = 0;
    parameter real n_drain = 0;               // the rest of the core, at the drain

    // FOLLOWER
    parameter real isk = 0.8e-3;              // sink current, the follower's limit (with MSK2 in HL)
    parameter real f1 = 15e-3;                // MSF's gm
    parameter real f2 = 0;                    // A/V^2
    parameter real f3 = 0;                    // A/V^3
    parameter real go = 3e-3;                 // body effect of MSF and output conductance
    parameter real cgf = 0;                   // MSF gate to source
    parameter real co = 0;
    parameter real n_msf = 0;                 // A^2/Hz at out
    parameter real n_msk = 0;

    parameter real smooth = 0.02;             // share of a bias current over which a device cuts off

    real rlg, rls, rld, kt4;
    real vgs, drive, vx, vd, m2, md, u, push;

    branch (rf, lg_end) coil_g;
    branch (s, ls_end) coil_s;
    branch (d, ld_end) coil_d;

    // Each noise source sits on a branch of its own. On the plain node pairs, beside
    // other contributions, this ngspice solved the AC analysis wrongly.
    branch (lg_end, rfin) noise_gate_series;
    branch (g, gnd) noise_gate_bias;
    branch (ls_end, gnd) noise_source_coil;
    branch (x, s) noise_m1;
    branch (x, gnd) noise_md;
    branch (ld_end, gnd) noise_drain_coil;
    branch (d, gnd) noise_m2;
    branch (d, gnd) noise_rq;
    branch (d, gnd) noise_drain_other;
    branch (out, gnd) noise_msf;
    branch (out, gnd) noise_msk;

    // A cubic about the bias, held flat past the nearest points where its slope falls to zero,
    // so that a large swing never turns the current back.
    analog function real monotone;
        input x, c1, c2, c3;
        real x, c1, c2, c3;
        real low, high, disc, root1, root2, xc;
        begin
            low = -1e3;
            high = 1e3;
            if (abs(c3) < 1e-30) begin
                if (c2 > 0)
                    low = -c1 / (2 * c2);
                else if (c2 < 0)
                    high = -c1 / (2 * c2);
            end else begin
                disc = 4 * c2 * c2 - 12 * c3 * c1;
                if (disc > 0) begin
                    root1 = (-2 * c2 - sqrt(disc)) / (6 * c3);
                    root2 = (-2 * c2 + sqrt(disc)) / (6 * c3);
                    if (root1 < 0 && root1 > low) low = root1;
                    if (root2 < 0 && root2 > low) low = root2;
                    if (root1 > 0 && root1 < high) high = root1;
                    if (root2 > 0 && root2 < high) high = root2;
                end
            end
            xc = min(max(x, low), high);
            monotone = c1 * xc + c2 * xc * xc + c3 * xc * xc * xc;
        end
    endfunction

    // A change in a bias current, with the total current cut off smoothly at zero over a
    // share of the bias.
    analog function real cutoff;
        input bias, change, share;
        real bias, change, share;
        real soft, total;
        begin
            soft = share * bias;
            total = bias + change;
            if (total > 40 * soft)
                cutoff = change;
            else
                cutoff = soft * ln(1 + exp(total / soft)) - bias;
        end
    endfunction

    analog begin
        rlg = coil_w0 * lgate / coil_q;
        rls = coil_w0 * lsource / coil_q;
        rld = coil_w0 * ldrain / coil_q;
        kt4 = 4 * `P_K * $temperature;

        // SERIES INPUT
        V(coil_g) <+ lgate * ddt(I(coil_g));
        I(lg_end, rfin) <+ V(lg_end, rfin) / (rlg + rg);
        I(noise_gate_series) <+ white_noise(kt4 / (rlg + rg), "gate_series");
        I(rfin, gnd) <+ cpad * ddt(V(rfin, gnd));
        I(rfin, g) <+ cdc * ddt(V(rfin, g));
        I(g, s) <+ cgs * ddt(V(g, s));
        I(g, gnd) <+ -cgm * ddt(V(s, gnd));
        I(s, gnd) <+ cs * ddt(V(s, gnd));
        I(g, gnd) <+ csh * ddt(V(g, gnd)) + gsh * V(g, gnd);
        I(noise_gate_bias) <+ white_noise(n_gate, "gate_bias");

        // SOURCE COIL
        V(coil_s) <+ lsource * ddt(I(coil_s));
        I(ls_end, gnd) <+ V(ls_end, gnd) / rls;
        I(noise_source_coil) <+ white_noise(kt4 / rls, "source_coil");

        // M1
        // The drain current is M1's Taylor series about its bias, and cuts off smoothly
        // where the total would fall through zero.
        vgs = V(g, s);
        drive = monotone(vgs, g1, g2, g3) - gmb * V(s, gnd);
        I(x, s) <+ cutoff(id1, drive, smooth);
        I(noise_m1) <+ white_noise(n_m1, "m1");

        // CASCODE
        // M1's current divides between M2, which takes about gm2/(gm2 + gmd) of it to the
        // drain, and MD, which dumps the rest to vdd. M2's current also follows drn, and in HL
        // MD gives that current a path, so drn moves the split.
        vx = V(x, gnd);
        vd = V(d, gnd);
        m2 = -gm2 * vx + go2 * vd
            + m2_xx * vx * vx + m2_xd * vx * vd + m2_dd * vd * vd
            + m2_xxx * vx * vx * vx + m2_xxd * vx * vx * vd + m2_xdd * vx * vd * vd
            + m2_ddd * vd * vd * vd;
        md = gmd * vx + md2 * vx * vx + md3 * vx * vx * vx;
        I(x, gnd) <+ cx * ddt(vx) + md;
        I(d, x) <+ m2;
        I(noise_md) <+ white_noise(n_md, "md");

        // TANK
        I(d, gnd) <+ gp * V(d, gnd) + cp * ddt(V(d, gnd));
        V(coil_d) <+ ldrain * ddt(I(coil_d));
        I(ld_end, gnd) <+ V(ld_end, gnd) / rld;
        I(noise_drain_coil) <+ white_noise(kt4 / rld, "drain_coil");
        I(noise_m2) <+ white_noise(n_m2, "m2");
        I(noise_rq) <+ white_noise(n_rq, "rq");
        I(noise_drain_other) <+ white_noise(n_drain, "drain_other");

        // FOLLOWER
        // Current pushed into out by MSF against MSK, a cubic in MSF's gate-source swing.
        // MSF cuts off once the load asks for more than the sink current.
        u = V(d, out);
        push = monotone(u, f1, f2, f3) - go * V(out, gnd);
        I(gnd, out) <+ cutoff(isk, push, smooth);
        I(d, out) <+ cgf * ddt(V(d, out));
        I(out, gnd) <+ co * ddt(V(out, gnd));
        I(noise_msf) <+ white_noise(n_msf, "msf");
        I(noise_msk) <+ white_noise(n_msk, "msk");
    end
endmodule
