// Variable-gain current conveyor model

`include "disciplines.vams"
`include "constants.vams"

// Scale of the internal current nodes, volts per ampere
`define ISCALE 1.0e5

// Conductance of the follower's pole node, siemens
`define GPOLE 1.0e3

module conveyor(vdd, vss, y, x, z, zd, vmid, test, n2, n1, n0, q2, q1, q0);
    inout vdd, vss, y, x, z, zd, vmid, test, n2, n1, n0, q2, q1, q0;
    electrical vdd, vss, y, x, z, zd, vmid, test, n2, n1, n0, q2, q1, q0;
    electrical nf, ni, nz, nd;

    // Follower Y to X
    parameter real vos = 0.0;
    parameter real a1 = 1.0;
    parameter real a2 = 0.0;
    parameter real a3 = 0.0;
    parameter real vlo = 0.2;
    parameter real vhi = 1.6;
    parameter real vsoft = 0.02 from (0:inf);
    parameter real rx = 100.0 from (0:inf);
    parameter real lx = 0.0 from [0:inf);
    parameter real tauf = 0.0 from [0:inf);

    // Class-AB split of the X current
    parameter real iq = 4.0e-6 from (0:inf);

    // Output resistance of each Z output, to half supply
    parameter real rz = 1.0e9 from (0:inf);

    // Main Z output, gain zsign n / zdiv
    parameter real zsign = -1.0;
    parameter real zdiv = 4.0 from (0:inf);

    // Gain errors of the main Z output for each N code, sourcing (p) and sinking (n) halves
    parameter real ezp0 = 0.0, ezp1 = 0.0, ezp2 = 0.0, ezp3 = 0.0;
    parameter real ezp4 = 0.0, ezp5 = 0.0, ezp6 = 0.0, ezp7 = 0.0;
    parameter real ezn0 = 0.0, ezn1 = 0.0, ezn2 = 0.0, ezn3 = 0.0;
    parameter real ezn4 = 0.0, ezn5 = 0.0, ezn6 = 0.0, ezn7 = 0.0;

    // Cubic compression of the main Z output for each N code, per ampere squared
    parameter real kz0 = 0.0, kz1 = 0.0, kz2 = 0.0, kz3 = 0.0;
    parameter real kz4 = 0.0, kz5 = 0.0, kz6 = 0.0, kz7 = 0.0;

    // Lead (positive) or lag (negative) time of the main Z path for each N code, and the
    // capacitance on X whose current the path copies with the X current
    parameter real tz0 = 0.0, tz1 = 0.0, tz2 = 0.0, tz3 = 0.0;
    parameter real tz4 = 0.0, tz5 = 0.0, tz6 = 0.0, tz7 = 0.0;
    parameter real cz0 = 0.0, cz1 = 0.0, cz2 = 0.0, cz3 = 0.0;
    parameter real cz4 = 0.0, cz5 = 0.0, cz6 = 0.0, cz7 = 0.0;

    // Z current against the Y voltage at zero X current, per unit of nominal gain, amperes
    // per volt to the first, second and third power
    parameter real zy1 = 0.0, zy2 = 0.0, zy3 = 0.0;
    parameter real dy1 = 0.0, dy2 = 0.0, dy3 = 0.0;

    // Z current against the output's own voltage at zero X current, per unit of nominal gain,
    // amperes per volt to the first to fourth power, and the relative change of the Z gain per
    // volt and volt squared
    parameter real zo1 = 0.0, zo2 = 0.0, zo3 = 0.0, zo4 = 0.0, zg1 = 0.0, zg2 = 0.0;
    parameter real do1 = 0.0, do2 = 0.0, do3 = 0.0, do4 = 0.0, dg1 = 0.0, dg2 = 0.0;

    // Compliance of each half at the full-scale X current: the Z voltage about half supply
    // where the half sourcing into the output (hi) or sinking from it (lo) has lost half its
    // current, and the width of that edge. The defaults leave both halves in saturation.
    parameter real vzhi = 10.0, vzlo = -10.0, wz = 0.02 from (0:inf);
    parameter real vdhi = 10.0, vdlo = -10.0, wd = 0.02 from (0:inf);

    // Largest current of each half, in amperes of X current, where it runs out of compliance:
    // the half sourcing into the output (hi) or sinking from it (lo). The damping limits are
    // read at n3 = 8 and follow 8/n3, because the n3 legs set them.
    parameter real izhi = 1.0 from (0:inf), izlo = 1.0 from (0:inf);
    parameter real idhi = 1.0 from (0:inf), idlo = 1.0 from (0:inf);

    // Damping output, gain dsign n n3 / ddiv, off with dsign = 0
    parameter real dsign = 0.0;
    parameter real ddiv = 16.0 from (0:inf);

    // Damping gain errors at n3 = 8 for each N code
    parameter real edp0 = 0.0, edp1 = 0.0, edp2 = 0.0, edp3 = 0.0;
    parameter real edp4 = 0.0, edp5 = 0.0, edp6 = 0.0, edp7 = 0.0;
    parameter real edn0 = 0.0, edn1 = 0.0, edn2 = 0.0, edn3 = 0.0;
    parameter real edn4 = 0.0, edn5 = 0.0, edn6 = 0.0, edn7 = 0.0;
    parameter real kd0 = 0.0, kd1 = 0.0, kd2 = 0.0, kd3 = 0.0;
    parameter real kd4 = 0.0, kd5 = 0.0, kd6 = 0.0, kd7 = 0.0;
    parameter real td0 = 0.0, td1 = 0.0, td2 = 0.0, td3 = 0.0;
    parameter real td4 = 0.0, td5 = 0.0, td6 = 0.0, td7 = 0.0;
    parameter real cd0 = 0.0, cd1 = 0.0, cd2 = 0.0, cd3 = 0.0;
    parameter real cd4 = 0.0, cd5 = 0.0, cd6 = 0.0, cd7 = 0.0;

    // Damping gain errors and times at n3 = 1 for each N code
    parameter real eup0 = 0.0, eup1 = 0.0, eup2 = 0.0, eup3 = 0.0;
    parameter real eup4 = 0.0, eup5 = 0.0, eup6 = 0.0, eup7 = 0.0;
    parameter real eun0 = 0.0, eun1 = 0.0, eun2 = 0.0, eun3 = 0.0;
    parameter real eun4 = 0.0, eun5 = 0.0, eun6 = 0.0, eun7 = 0.0;
    parameter real ku0 = 0.0, ku1 = 0.0, ku2 = 0.0, ku3 = 0.0;
    parameter real ku4 = 0.0, ku5 = 0.0, ku6 = 0.0, ku7 = 0.0;
    parameter real tu0 = 0.0, tu1 = 0.0, tu2 = 0.0, tu3 = 0.0;
    parameter real tu4 = 0.0, tu5 = 0.0, tu6 = 0.0, tu7 = 0.0;
    parameter real cu0 = 0.0, cu1 = 0.0, cu2 = 0.0, cu3 = 0.0;
    parameter real cu4 = 0.0, cu5 = 0.0, cu6 = 0.0, cu7 = 0.0;

    // Test pair into the damping output, tail current for each N code
    parameter real it0 = 0.0, it1 = 0.0, it2 = 0.0, it3 = 0.0;
    parameter real it4 = 0.0, it5 = 0.0, it6 = 0.0, it7 = 0.0;
    parameter real vtslope = 0.07 from (0:inf);
    parameter real vtos = 0.0;

    // Smooth threshold of the code and test inputs
    parameter real vbit = 0.05 from (0:inf);

    real vth, b2, b1, b0, c2, c1, c0, btest, w0, w1, w2, w3, w4, w5, w6, w7;
    real n, n3, m1, ezp, ezn, kz, tz, cz, edp, edn, kd, td, cd, eup, eun, ku, tu, cu, itail;
    real vc, u, uz, ud, vpoly, vclip, ix, ixz, ixd, s, isource, isink, gd, lagz, leadz, lagd, leadd;
    real fhi, flo, fsource, fsink, lsource, lsink;

    // Softplus, max(t, 0) with a rounded corner
    analog function real softplus;
        input t;
        real t;
        begin
            softplus = max(t, 0.0) + ln(1.0 + exp(-abs(t)));
        end
    endfunction

    // Share of a half's current left at distance t past its edge, in units of the edge width
    // Soft limit of a half's current at its largest value
    analog function real limited;
        input i, imax;
        real i, imax, r2;
        begin
            r2 = (i / imax) * (i / imax);
            limited = i / pow(1.0 + r2 * r2, 0.25);
        end
    endfunction

    analog function real kept;
        input t;
        real t;
        begin
            kept = exp(-softplus(t));
        end
    endfunction

    analog begin
        // Decode the codes with a smooth threshold at half supply
        vth = 0.5 * V(vdd, vss);
        b2 = 0.5 * (1.0 + tanh((V(n2, vss) - vth) / vbit));
        b1 = 0.5 * (1.0 + tanh((V(n1, vss) - vth) / vbit));
        b0 = 0.5 * (1.0 + tanh((V(n0, vss) - vth) / vbit));
        c2 = 0.5 * (1.0 + tanh((V(q2, vss) - vth) / vbit));
        c1 = 0.5 * (1.0 + tanh((V(q1, vss) - vth) / vbit));
        c0 = 0.5 * (1.0 + tanh((V(q0, vss) - vth) / vbit));
        btest = 0.5 * (1.0 + tanh((V(test, vss) - vth) / vbit));
        n = 1.0 + 4.0 * b2 + 2.0 * b1 + b0;
        n3 = 1.0 + 4.0 * c2 + 2.0 * c1 + c0;

        // Weight each N code, exactly 1 or 0 at the logic levels
        w0 = (1.0 - b2) * (1.0 - b1) * (1.0 - b0);
        w1 = (1.0 - b2) * (1.0 - b1) * b0;
        w2 = (1.0 - b2) * b1 * (1.0 - b0);
        w3 = (1.0 - b2) * b1 * b0;
        w4 = b2 * (1.0 - b1) * (1.0 - b0);
        w5 = b2 * (1.0 - b1) * b0;
        w6 = b2 * b1 * (1.0 - b0);
        w7 = b2 * b1 * b0;

        // Look up the fitted figures of the code
        ezp = w0*ezp0 + w1*ezp1 + w2*ezp2 + w3*ezp3 + w4*ezp4 + w5*ezp5 + w6*ezp6 + w7*ezp7;
        ezn = w0*ezn0 + w1*ezn1 + w2*ezn2 + w3*ezn3 + w4*ezn4 + w5*ezn5 + w6*ezn6 + w7*ezn7;
        kz = w0*kz0 + w1*kz1 + w2*kz2 + w3*kz3 + w4*kz4 + w5*kz5 + w6*kz6 + w7*kz7;
        kd = w0*kd0 + w1*kd1 + w2*kd2 + w3*kd3 + w4*kd4 + w5*kd5 + w6*kd6 + w7*kd7;
        ku = w0*ku0 + w1*ku1 + w2*ku2 + w3*ku3 + w4*ku4 + w5*ku5 + w6*ku6 + w7*ku7;
        cz = w0*cz0 + w1*cz1 + w2*cz2 + w3*cz3 + w4*cz4 + w5*cz5 + w6*cz6 + w7*cz7;
        cd = w0*cd0 + w1*cd1 + w2*cd2 + w3*cd3 + w4*cd4 + w5*cd5 + w6*cd6 + w7*cd7;
        cu = w0*cu0 + w1*cu1 + w2*cu2 + w3*cu3 + w4*cu4 + w5*cu5 + w6*cu6 + w7*cu7;
        tz = w0*tz0 + w1*tz1 + w2*tz2 + w3*tz3 + w4*tz4 + w5*tz5 + w6*tz6 + w7*tz7;
        edp = w0*edp0 + w1*edp1 + w2*edp2 + w3*edp3 + w4*edp4 + w5*edp5 + w6*edp6 + w7*edp7;
        edn = w0*edn0 + w1*edn1 + w2*edn2 + w3*edn3 + w4*edn4 + w5*edn5 + w6*edn6 + w7*edn7;
        td = w0*td0 + w1*td1 + w2*td2 + w3*td3 + w4*td4 + w5*td5 + w6*td6 + w7*td7;
        eup = w0*eup0 + w1*eup1 + w2*eup2 + w3*eup3 + w4*eup4 + w5*eup5 + w6*eup6 + w7*eup7;
        eun = w0*eun0 + w1*eun1 + w2*eun2 + w3*eun3 + w4*eun4 + w5*eun5 + w6*eun6 + w7*eun7;
        tu = w0*tu0 + w1*tu1 + w2*tu2 + w3*tu3 + w4*tu4 + w5*tu5 + w6*tu6 + w7*tu7;
        itail = w0*it0 + w1*it1 + w2*it2 + w3*it3 + w4*it4 + w5*it5 + w6*it6 + w7*it7;

        // Blend the n3 = 1 damping figures in where n3 is 1
        m1 = (1.0 - c2) * (1.0 - c1) * (1.0 - c0);
        edp = m1 * eup + (1.0 - m1) * edp;
        edn = m1 * eun + (1.0 - m1) * edn;
        kd = m1 * ku + (1.0 - m1) * kd;
        td = m1 * tu + (1.0 - m1) * td;
        cd = m1 * cu + (1.0 - m1) * cd;

        // Follower transfer about half supply, with its curvature and swing limits
        vc = 0.5 * (V(vdd) + V(vss));
        u = V(y) - vc;
        vpoly = vc + vos + a1 * u + a2 * u * u + a3 * u * u * u;
        vclip = vpoly - vsoft * softplus((vpoly - vhi) / vsoft) + vsoft * softplus((vlo - vpoly) / vsoft);

        // Dominant pole of the follower, from a stiff source so that the X current barely loads it
        I(nf) <+ `GPOLE * (V(nf) - vclip);
        I(nf) <+ ddt(`GPOLE * tauf * V(nf));

        // X output behind its resistance and the inductance of its falling loop gain
        V(nf, x) <+ rx * I(nf, x) + lx * ddt(I(nf, x));
        ix = I(nf, x);
        I(ni) <+ V(ni) - `ISCALE * ix;

        // Lag or lead of each Z path, with the copied current of its capacitance on X
        lagz = max(-tz, 0.0);
        leadz = max(tz, 0.0);
        I(nz) <+ V(nz) - V(ni);
        I(nz) <+ ddt(lagz * V(nz) - leadz * V(ni) - `ISCALE * cz * V(x));
        lagd = max(-td, 0.0);
        leadd = max(td, 0.0);
        I(nd) <+ V(nd) - V(ni);
        I(nd) <+ ddt(lagd * V(nd) - leadd * V(ni) - `ISCALE * cd * V(x));

        // Split the X current into the sourcing and sinking halves. The rest currents of the
        // halves cancel at Z, so a gain error that differs between them bends Z without an offset.
        ixz = V(nz) / `ISCALE;
        s = sqrt(0.25 * ixz * ixz + iq * iq);
        isource = s + 0.5 * ixz;
        isink = s - 0.5 * ixz;
        uz = V(z) - vc;

        // A positive gain on isource means that half sinks from the output
        fhi = kept((uz - vzhi) / wz);
        flo = kept((vzlo - uz) / wz);
        fsource = (-zsign > 0.0) ? flo : fhi;
        fsink = (-zsign > 0.0) ? fhi : flo;
        lsource = limited(isource, (-zsign > 0.0) ? izlo : izhi);
        lsink = limited(isink, (-zsign > 0.0) ? izhi : izlo);
        I(z) <+ -zsign * n / zdiv * (1.0 + zg1 * uz + zg2 * uz * uz)
                 * ((1.0 + ezp) * (lsource * fsource - iq) - (1.0 + ezn) * (lsink * fsink - iq)
                    + kz * ixz * ixz * ixz);
        I(z) <+ -zsign * n / zdiv * (zy1 * u + zy2 * u * u + zy3 * u * u * u);
        I(z) <+ -zsign * n / zdiv * uz * (zo1 + uz * (zo2 + uz * (zo3 + uz * zo4)));
        I(z) <+ (V(z) - vc) / rz;

        // Damping output from the same halves
        ixd = V(nd) / `ISCALE;
        s = sqrt(0.25 * ixd * ixd + iq * iq);
        isource = s + 0.5 * ixd;
        isink = s - 0.5 * ixd;
        gd = dsign * n * n3 / ddiv;
        ud = V(zd) - vc;
        fhi = kept((ud - vdhi) / wd);
        flo = kept((vdlo - ud) / wd);
        fsource = (-gd > 0.0) ? flo : fhi;
        fsink = (-gd > 0.0) ? fhi : flo;
        lsource = limited(isource, 8.0 / n3 * ((-gd > 0.0) ? idlo : idhi));
        lsink = limited(isink, 8.0 / n3 * ((-gd > 0.0) ? idhi : idlo));
        I(zd) <+ -gd * (1.0 + dg1 * ud + dg2 * ud * ud)
                 * ((1.0 + edp) * (lsource * fsource - iq) - (1.0 + edn) * (lsink * fsink - iq)
                    + kd * ixd * ixd * ixd);
        I(zd) <+ -gd * (dy1 * u + dy2 * u * u + dy3 * u * u * u);
        I(zd) <+ -gd * ud * (do1 + ud * (do2 + ud * (do3 + ud * do4)));
        I(zd) <+ (V(zd) - vc) / rz;

        // Test pair, sourcing into the damping output above VMID
        I(zd) <+ -btest * itail * tanh((V(y, vmid) - vtos) / vtslope);
    end
endmodule
