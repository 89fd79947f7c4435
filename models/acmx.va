// ACMX: the extended ACM FinFET model of ZAPEX (src/zapex/devices/acmx.py holds the same equations).
//
// Per fin, source-referenced magnitudes (type = +1 NMOS, -1 PMOS), source and drain swapped for VDS < 0:
//   n_d   = n + nd VDS,  VP = (VGS - vt0 + sigma VDS + sigma2 VDS^2) / n_d
//   q - 1 + ln q = (VP - V) / phi_t  at V = 0 (q_S) and V = VDS (q_D free)
//   q_Dsat from velocity saturation (zeta); Delta = smooth min(q_S - q_D, q_S - q_Dsat), sharpness 20
//   ID = i_s Delta (q_S + q_D + 2) / (1 + zeta Delta) / M(q_avg) (1 + clm phi_t softplus((VDS - VDsat)/phi_t))
//   M(q) = 1 + theta q + uc (q/qc) / (1 + q/qc)^2
// Charges: Ward-Dutton partition of the ACM inversion charge (cinv), overlap/fringe cgso, cgdo, junction cj.
// Parameters are those of one temperature (the card's); l is accepted for kit netlists (L = 20 nm only).
// Compile: openvaf acmx.va -o acmx.osdi ; load in ngspice: `osdi acmx.osdi` (.spiceinit) or `pre_osdi`.
`include "constants.vams"
`include "disciplines.vams"

module acmx(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter integer type = 1 from [-1:1] exclude 0;
    (*type="instance"*) parameter real l = 20e-9 from (0:inf);
    (*type="instance"*) parameter real nfin = 1 from (0:inf);
    parameter real vt0 = 0.3;
    parameter real i_s = 3e-7 from (0:inf);
    parameter real n = 1.02 from [1:inf);
    parameter real sigma = 0.02;
    parameter real zeta = 0 from [0:inf);
    parameter real theta = 0 from [0:inf);
    parameter real clm = 0 from [0:inf);
    parameter real nd = 0;
    parameter real sigma2 = 0;
    parameter real uc = 0 from [0:inf);
    parameter real qc = 1 from (0:inf);
    parameter real cinv = 0 from [0:inf);
    parameter real cgso = 0 from [0:inf);
    parameter real cgdo = 0 from [0:inf);
    parameter real cj = 0 from [0:inf);

    // q with q - 1 + ln q = y: q solves q + ln q = z = y + 1 (Wright omega), Newton from a close start
    analog function real qof;
        input y;
        real y;
        real z, u;
        integer k;
        begin
            z = y + 1.0;
            if (z < -500.0)
                z = -500.0;
            if (z < -20.0)
                u = exp(z);
            else if (z < 1.0)
                u = exp(z) / (1.0 + 0.5 * exp(z));
            else
                u = z - ln(z) + ln(z) / z;
            for (k = 0; k < 8; k = k + 1)
                u = u - (u + ln(u) - z) * u / (1.0 + u);
            qof = u;
        end
    endfunction

    real pt, vgs, vds, dir, nd_, vp, qs, qdf, qsat, bb, cc, dfree, dsat, r, r2, r4, r20, delta, qd;
    real qavg, xq, mob, vdsat, xc, sp, ids, den, qi, acc, qq, tt, ww, qdn, scale, qdi, qsi, qgi;
    integer k;

    analog begin
        pt = $vt($temperature);
        vgs = type * V(g, s);
        vds = type * V(d, s);
        dir = 1.0;
        if (vds < 0.0) begin
            dir = -1.0;
            vgs = type * V(g, d);
            vds = -vds;
        end
        nd_ = n + nd * vds;
        vp = (vgs - vt0 + sigma * vds + sigma2 * vds * vds) / nd_;
        qs = qof(vp / pt);
        qdf = qof((vp - vds) / pt);
        dfree = qs - qdf;
        if (zeta > 0.0) begin
            bb = 1.0 + 1.0 / zeta + qs;
            cc = qs * qs + 2.0 * qs;
            qsat = cc / (bb + sqrt(max(bb * bb - cc, 0.0)));
            dsat = qs - qsat;
            r = dfree / dsat;
            r2 = r * r;
            r4 = r2 * r2;
            r20 = r4 * r4 * r4 * r4 * r4;
            delta = dfree / exp(ln(1.0 + r20) / 20.0);
            vdsat = vp - pt * (qsat - 1.0 + ln(qsat));
        end else begin
            delta = dfree;
            vdsat = 1e30;
        end
        qd = qs - delta;
        qavg = 0.5 * (qs + qd);
        xq = qavg / qc;
        mob = 1.0 + theta * qavg + uc * xq / ((1.0 + xq) * (1.0 + xq));
        ids = i_s * delta * (qs + qd + 2.0) / (1.0 + zeta * delta) / mob;
        if (clm > 0.0) begin
            xc = (vds - vdsat) / pt;
            if (xc > 30.0)
                sp = xc;
            else
                sp = ln(1.0 + exp(xc));
            ids = ids * (1.0 + clm * pt * sp);
        end
        I(d, s) <+ type * dir * nfin * ids;

        // intrinsic charges (drain side = the higher node), Ward-Dutton by 3-point Gauss-Legendre (exact)
        den = (qs + qd) / 2.0 + 1.0;
        qi = ((qs * qs + qs * qd + qd * qd) / 3.0 + (qs + qd) / 2.0) / den;
        acc = 0.0;
        for (k = 0; k < 3; k = k + 1) begin
            if (k == 0) begin tt = -sqrt(0.6); ww = 5.0 / 9.0; end
            else if (k == 1) begin tt = 0.0; ww = 8.0 / 9.0; end
            else begin tt = sqrt(0.6); ww = 5.0 / 9.0; end
            qq = qd + (qs - qd) * (1.0 + tt) / 2.0;
            acc = acc + ww * (1.0 - tt) / 2.0 * ((qs + qq) / 2.0 + 1.0) * qq * (qq + 1.0);
        end
        qdn = 0.5 * acc / (den * den);
        scale = nfin * cinv * nd_ * pt;
        if (dir > 0.0) begin
            qdi = -scale * qdn;
            qsi = -scale * (qi - qdn);
        end else begin
            qsi = -scale * qdn;
            qdi = -scale * (qi - qdn);
        end
        qgi = -(qdi + qsi);
        I(g, b) <+ ddt(type * qgi);
        I(d, b) <+ ddt(type * qdi);
        I(s, b) <+ ddt(type * qsi);
        I(g, s) <+ ddt(nfin * cgso * V(g, s));
        I(g, d) <+ ddt(nfin * cgdo * V(g, d));
        I(d, b) <+ ddt(nfin * cj * V(d, b));
        I(s, b) <+ ddt(nfin * cj * V(s, b));
    end
endmodule
