// iwagro_dco: behavioural model of the iwagro DCO (four-stage ring, band and fine banks, bias),
// fitted by the `model` bench to the transistor DCO of the same corner.
//
// Continuous time only (OpenVAF): the DCO's phase theta, in periods, is integrated on node TH and
// every output is a smooth function of it; a rising DCO edge is each integer value of theta.
//
//   T(band, fine) = Tband(band) - G(band) (Tfine(fine) - Tfine(mid))       period, s
//   Tband(x)      = the band table tb00..tb31 (period at mid fine code), linear between codes
//   G(x)          = the fine gain's band table gs00..gs31 (the band's fine gain as a share of
//                   tf_lsb and tf_unit), linear between codes
//   Tfine(code)   = tf_lsb * (binary part) + tf_unit * (thermometer units)
//   f             = (1 - kick) * (1 + kvdd * (V(VDD) - vdd0)) / T
//   d theta / dt  = f
//
// The period is linear in the fine code because each fine load adds a fixed capacitance to the
// ring and the transistor DCO's period is linear in its load within a band (the bench prints each
// fine band's linearity); the period a fine load adds differs from band to band (at ss, -40 C about
// a fifth less at band 0 than at band 8), so G carries it. The band table is the bench's fit to the
// bands it measured, through each of them.
//
// Fine code: nfine bits (FINE8..FINE0 when nfine = 9; FINE7..FINE0 when nfine = 8, FINE8 tied low),
// mid code 2^(nfine-1). The upper nth bits count thermometer units (the DCO decodes FINE8..5 into
// 15 equal units of 32 steps, docs/interfaces.md "Fine code"), the lower nfine - nth bits are
// binary. nth = 0 makes the whole code binary.
//
// Code inputs are logic levels from the logic's output bridges: a level is V/vdd0, held within
// 0..1, so a bit that ramps between codes moves the frequency smoothly and the phase integral
// stays exact for the integrator.
//
// KICK high stops the ring, as the transistor DCO's KICK holds stage 0 (design review R6).
// OUTP and OUTN are smooth clocks of the phase, for plots only; FOUT is the frequency in GHz.
`include "disciplines.vams"
`include "constants.vams"

module iwagro_dco(VDD, VSS, KICK, BAND4, BAND3, BAND2, BAND1, BAND0,
                  FINE8, FINE7, FINE6, FINE5, FINE4, FINE3, FINE2, FINE1, FINE0,
                  TH, FOUT, OUTP, OUTN);
    inout VDD, VSS, KICK, BAND4, BAND3, BAND2, BAND1, BAND0;
    inout FINE8, FINE7, FINE6, FINE5, FINE4, FINE3, FINE2, FINE1, FINE0;
    inout TH, FOUT, OUTP, OUTN;
    electrical VDD, VSS, KICK, BAND4, BAND3, BAND2, BAND1, BAND0;
    electrical FINE8, FINE7, FINE6, FINE5, FINE4, FINE3, FINE2, FINE1, FINE0;
    electrical TH, FOUT, OUTP, OUTN;

    parameter real vdd0 = 0.7;                    // supply of the measurement; logic high level
    // band table: period at the mid fine code, s
    parameter real tb00 = 178e-12; parameter real tb01 = 184e-12; parameter real tb02 = 190e-12;
    parameter real tb03 = 196e-12; parameter real tb04 = 202e-12; parameter real tb05 = 208e-12;
    parameter real tb06 = 215e-12; parameter real tb07 = 222e-12; parameter real tb08 = 229e-12;
    parameter real tb09 = 236e-12; parameter real tb10 = 243e-12; parameter real tb11 = 251e-12;
    parameter real tb12 = 259e-12; parameter real tb13 = 267e-12; parameter real tb14 = 275e-12;
    parameter real tb15 = 283e-12; parameter real tb16 = 291e-12; parameter real tb17 = 299e-12;
    parameter real tb18 = 307e-12; parameter real tb19 = 316e-12; parameter real tb20 = 324e-12;
    parameter real tb21 = 333e-12; parameter real tb22 = 341e-12; parameter real tb23 = 350e-12;
    parameter real tb24 = 359e-12; parameter real tb25 = 367e-12; parameter real tb26 = 376e-12;
    parameter real tb27 = 385e-12; parameter real tb28 = 394e-12; parameter real tb29 = 403e-12;
    parameter real tb30 = 412e-12; parameter real tb31 = 421e-12;
    // fine table
    parameter integer nfine = 8 from [8:9];       // fine bits
    parameter integer nth = 0 from [0:4];         // upper bits that count thermometer units
    parameter real tf_lsb = 0.055e-12;            // period decrease a binary step, s
    parameter real tf_unit = 0;                   // period decrease a thermometer unit, s
    // fine gain by band: the share of tf_lsb and tf_unit at each band code
    parameter real gs00 = 1; parameter real gs01 = 1; parameter real gs02 = 1; parameter real gs03 = 1;
    parameter real gs04 = 1; parameter real gs05 = 1; parameter real gs06 = 1; parameter real gs07 = 1;
    parameter real gs08 = 1; parameter real gs09 = 1; parameter real gs10 = 1; parameter real gs11 = 1;
    parameter real gs12 = 1; parameter real gs13 = 1; parameter real gs14 = 1; parameter real gs15 = 1;
    parameter real gs16 = 1; parameter real gs17 = 1; parameter real gs18 = 1; parameter real gs19 = 1;
    parameter real gs20 = 1; parameter real gs21 = 1; parameter real gs22 = 1; parameter real gs23 = 1;
    parameter real gs24 = 1; parameter real gs25 = 1; parameter real gs26 = 1; parameter real gs27 = 1;
    parameter real gs28 = 1; parameter real gs29 = 1; parameter real gs30 = 1; parameter real gs31 = 1;
    // supply gain: relative frequency change a volt of VDD
    parameter real kvdd = 0.0;
    // phase integrator: C dtheta/dt = C f; the leak only defines the node at DC (f = 0 there)
    parameter real cth = 1e-12;
    parameter real gleak = 1e-24;

    real lb4, lb3, lb2, lb1, lb0, xb, tb_lo, tb_hi, tband, gain;
    real lf[0:8];
    real bin, nunit, tmid, tfine, per, kick, f;
    integer ib, k, nbin;

    // period of band code i (the table)
    analog function real tab;
        input i;
        integer i;
        begin
            case (i)
                0: tab = tb00;  1: tab = tb01;  2: tab = tb02;  3: tab = tb03;
                4: tab = tb04;  5: tab = tb05;  6: tab = tb06;  7: tab = tb07;
                8: tab = tb08;  9: tab = tb09; 10: tab = tb10; 11: tab = tb11;
               12: tab = tb12; 13: tab = tb13; 14: tab = tb14; 15: tab = tb15;
               16: tab = tb16; 17: tab = tb17; 18: tab = tb18; 19: tab = tb19;
               20: tab = tb20; 21: tab = tb21; 22: tab = tb22; 23: tab = tb23;
               24: tab = tb24; 25: tab = tb25; 26: tab = tb26; 27: tab = tb27;
               28: tab = tb28; 29: tab = tb29; 30: tab = tb30;
               default: tab = tb31;
            endcase
        end
    endfunction

    // fine gain's share at band code i
    analog function real gsc;
        input i;
        integer i;
        begin
            case (i)
                0: gsc = gs00;  1: gsc = gs01;  2: gsc = gs02;  3: gsc = gs03;
                4: gsc = gs04;  5: gsc = gs05;  6: gsc = gs06;  7: gsc = gs07;
                8: gsc = gs08;  9: gsc = gs09; 10: gsc = gs10; 11: gsc = gs11;
               12: gsc = gs12; 13: gsc = gs13; 14: gsc = gs14; 15: gsc = gs15;
               16: gsc = gs16; 17: gsc = gs17; 18: gsc = gs18; 19: gsc = gs19;
               20: gsc = gs20; 21: gsc = gs21; 22: gsc = gs22; 23: gsc = gs23;
               24: gsc = gs24; 25: gsc = gs25; 26: gsc = gs26; 27: gsc = gs27;
               28: gsc = gs28; 29: gsc = gs29; 30: gsc = gs30;
               default: gsc = gs31;
            endcase
        end
    endfunction

    // logic level of a node, 0..1
    analog function real lev;
        input v, vh;
        real v, vh;
        begin
            lev = min(max(v / vh, 0.0), 1.0);
        end
    endfunction

    analog begin
        // band code as a real value (bits weighted 16..1), the table read linearly between codes
        lb4 = lev(V(BAND4, VSS), vdd0); lb3 = lev(V(BAND3, VSS), vdd0); lb2 = lev(V(BAND2, VSS), vdd0);
        lb1 = lev(V(BAND1, VSS), vdd0); lb0 = lev(V(BAND0, VSS), vdd0);
        xb = 16 * lb4 + 8 * lb3 + 4 * lb2 + 2 * lb1 + lb0;
        ib = floor(xb);
        if (ib > 30) ib = 30;
        tb_lo = tab(ib);
        tb_hi = tab(ib + 1);
        tband = tb_lo + (xb - ib) * (tb_hi - tb_lo);
        gain = gsc(ib) + (xb - ib) * (gsc(ib + 1) - gsc(ib));

        // fine code: bit k weighs 2^k while binary; the top nth bits count thermometer units
        lf[8] = (nfine == 9) ? lev(V(FINE8, VSS), vdd0) : 0.0;
        lf[7] = lev(V(FINE7, VSS), vdd0); lf[6] = lev(V(FINE6, VSS), vdd0);
        lf[5] = lev(V(FINE5, VSS), vdd0); lf[4] = lev(V(FINE4, VSS), vdd0);
        lf[3] = lev(V(FINE3, VSS), vdd0); lf[2] = lev(V(FINE2, VSS), vdd0);
        lf[1] = lev(V(FINE1, VSS), vdd0); lf[0] = lev(V(FINE0, VSS), vdd0);
        nbin = nfine - nth;
        bin = 0; nunit = 0;
        for (k = 0; k < 9; k = k + 1) begin
            if (k < nbin)
                bin = bin + pow(2, k) * lf[k];
            else if (k < nfine)
                nunit = nunit + pow(2, k - nbin) * lf[k];
        end
        tfine = tf_lsb * bin + tf_unit * nunit;
        // the mid code 2^(nfine-1): its top bit alone
        if (nth > 0)
            tmid = tf_unit * pow(2, nth - 1);
        else
            tmid = tf_lsb * pow(2, nfine - 1);
        per = tband - gain * (tfine - tmid);

        kick = lev(V(KICK, VSS), vdd0);
        f = (1 - kick) * (1 + kvdd * (V(VDD, VSS) - vdd0)) / per;

        // d theta / dt = f
        I(TH, VSS) <+ cth * ddt(V(TH, VSS)) - cth * f + gleak * V(TH, VSS);
        V(FOUT, VSS) <+ f * 1e-9;
        V(OUTP, VSS) <+ 0.5 * vdd0 * (1 + tanh(8 * sin(`M_TWO_PI * V(TH, VSS))));
        V(OUTN, VSS) <+ 0.5 * vdd0 * (1 - tanh(8 * sin(`M_TWO_PI * V(TH, VSS))));
    end
endmodule
