// =============================================================================
// spuribias.va    loop equation of the bias generator
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

module spuribias_model(VDD, VSS, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1);
    inout VDD, VSS, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1;
    electrical VDD, VSS, isnk0, isnk1, isnk2, isnk3, isrc0, isrc1;

    // ---- unit counts of the design ------------------------------------------
    // Parallel units multiply W/L and series units divide it.
    parameter integer n1_units = 16 from [1:inf);    // N1, parallel
    parameter integer n2_units = 4  from [1:inf);    // N2, parallel
    parameter integer n3_units = 8  from [1:inf);    // N3, series
    parameter integer n4_units = 2  from [1:inf);    // N4, series
    parameter integer p1_units = 1  from [1:inf);    // P1
    parameter integer p2_units = 1  from [1:inf);    // P2
    parameter integer p3_units = 1  from [1:inf);    // P3
    parameter integer fixed_units = 11 from [0:inf); // always-on units, a fourteenth of P1 each
    parameter integer nr_units = 1  from [1:inf);    // NR, NMOS reference diode
    parameter integer ns_units = 1  from [1:inf);    // NS, each sink
    parameter integer nl_units = 1  from [1:inf);    // NL, leg into the PMOS reference
    parameter integer pr_units = 1  from [1:inf);    // PR, PMOS reference diode
    parameter integer ps_units = 1  from [1:inf);    // PS, each source

    // ---- fitted device parameters and their temperature laws ----------------
    parameter real tref      = 27     from (-273.15:inf);  // C, reference of every law
    parameter real a_ref     = 1.2    from (0:inf);        // N3/N4 slope factor
    parameter real a_tc      = 0;                          // 1/K
    parameter real beta4_ref = 8.5e-6 from (0:inf);        // A/V^2, N4 string
    parameter real beta4_exp = 1.5;                        // mobility exponent m
    parameter real rho_ref   = 1.0    from (0:inf);        // VS / (UT ln K1)
    parameter real rho_tc    = 0;                          // 1/K
    parameter real ua_ref    = 1.0    from (0:inf);        // always-on units against 11/14 of P1
    parameter real ua_tc     = 0;                          // 1/K
    parameter real us_ref    = 1.0    from (0:inf);        // one switched unit against 1/14 of P1
    parameter real us_tc     = 0;                          // 1/K

    // ---- trim ---------------------------------------------------------------
    (* type="instance" *) parameter integer code = 3 from [0:7];

    real t, t0, k1, k2, a, beta4, rho, ua, us, vs, i1, leg, sink, source;

    analog begin
        t  = $temperature;
        t0 = tref + `P_CELSIUS0;

        // ---- geometry ratios ----------------------------------------------------
        k1 = (1.0 * n1_units * p2_units) / (1.0 * n2_units * p1_units);
        k2 = (1.0 * n3_units * p3_units) / (1.0 * n4_units * p1_units);

        // ---- temperature laws ---------------------------------------------------
        a     = a_ref * (1 + a_tc * (t - t0));
        beta4 = beta4_ref * pow(t / t0, -beta4_exp);
        rho   = rho_ref * (1 + rho_tc * (t - t0));
        ua    = ua_ref * (1 + ua_tc * (t - t0));
        us    = us_ref * (1 + us_tc * (t - t0));

        // ---- loop current -------------------------------------------------------
        vs = rho * $vt * ln(k1);
        i1 = a * beta4 * vs * vs * (k2 - 0.5 + sqrt(k2 * (k2 - 1)));

        // ---- trim leg and output mirrors -----------------------------------------
        leg    = i1 * (fixed_units * ua + code * us) / 14.0;
        sink   = leg * (1.0 * ns_units / nr_units);
        source = leg * (1.0 * nl_units / nr_units) * (1.0 * ps_units / pr_units);

        I(isnk0, VSS) <+ sink;
        I(isnk1, VSS) <+ sink;
        I(isnk2, VSS) <+ sink;
        I(isnk3, VSS) <+ sink;
        I(VDD, isrc0) <+ source;
        I(VDD, isrc1) <+ source;
    end
endmodule
