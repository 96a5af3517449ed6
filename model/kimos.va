// -----------------------------------------------------------------------------
// kimos.va  Behavioural model of the kimos band-pass filter
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module kimos_model(IN, BP, LP, VCM, IBIAS, RANGE_ON, RANGE_OFF,
                   T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, T16,
                   T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30, T31,
                   VDD, VSS);
    inout IN, BP, LP, VCM, IBIAS, RANGE_ON, RANGE_OFF, VDD, VSS;
    inout T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, T16;
    inout T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30, T31;
    electrical IN, BP, LP, VCM, IBIAS, RANGE_ON, RANGE_OFF, VDD, VSS;
    electrical T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, T16;
    electrical T17, T18, T19, T20, T21, T22, T23, T24, T25, T26, T27, T28, T29, T30, T31;

    // X terminals, Z nodes and the X followers' outputs
    electrical x_s, x_a, x_b, z_s, z_a, p_s, p_a, p_b;
    branch (p_s, x_s) bx_s;
    branch (p_a, x_a) bx_a;
    branch (p_b, x_b) bx_b;

    // ------------------------------------------------------------------ parameters

    // replica loop, Vc against the reference that the thermometer lines leave
    parameter real ref_nominal = 240.8k  from (0:inf);    // reference at code 15
    parameter real ref_step    = 1.025   from (1:inf);    // ratio of one code
    parameter real vc_mid      = 1.12    from (0:inf);    // Vc at code 15
    parameter real vc_slope    = -4.4m   from (-inf:inf); // V per code
    parameter real vc_curve    = 0.0     from (-inf:inf); // V per code squared

    // MOS resistor unit
    parameter real g_unit     = 31.25u  from (0:inf);    // unit conductance at vc_mid
    parameter real g_slope    = 5.5     from (-inf:inf); // relative change per V of Vc
    parameter real g_curve    = 0.0     from (-inf:inf); // relative change per V^2 of Vc
    parameter real c3_unit    = 0.0     from (-inf:inf); // cubic term, 1/V^2 of the unit's own voltage
    parameter real c5_unit    = 0.0     from (-inf:inf); // fifth-order term, 1/V^4
    parameter real u_limit    = 0.1     from (0:inf);    // span of the fit, V per unit
    parameter real k_r1       = 1.0     from (0:inf);    // each string in place over n units
    parameter real k_r5       = 1.0     from (0:inf);
    parameter real k_r4       = 1.0     from (0:inf);
    parameter real c_r1       = 0.0     from [0:inf);    // capacitance across each string
    parameter real c_r5       = 0.0     from [0:inf);
    parameter real c_r4       = 0.0     from [0:inf);
    parameter integer units_r1 = 4      from [1:inf);
    parameter integer units_r5 = 4      from [1:inf);
    parameter integer units_r4 = 1      from [1:inf);

    // ICFOA X tracking, X resistance and inductance, tracking pole
    parameter real alpha_s    = 1.0     from (0:inf);
    parameter real alpha_a    = 1.0     from (0:inf);
    parameter real alpha_b    = 1.0     from (0:inf);
    parameter real rx_s       = 100.0   from (0:inf);
    parameter real rx_a       = 100.0   from (0:inf);
    parameter real rx_b       = 100.0   from (0:inf);
    parameter real lx_s       = 0.0     from [0:inf);
    parameter real lx_a       = 0.0     from [0:inf);
    parameter real lx_b       = 0.0     from [0:inf);
    parameter real fx_s       = 100M    from (0:inf);
    parameter real fx_a       = 100M    from (0:inf);
    parameter real fx_b       = 100M    from (0:inf);
    parameter real cx_s       = 0.2p    from [0:inf);
    parameter real cx_a       = 0.2p    from [0:inf);
    parameter real cx_b       = 0.2p    from [0:inf);

    // ICFOA Z and ZC current gains
    parameter real beta_s     = 1.0     from (0:inf);
    parameter real beta_a     = 1.0     from (0:inf);
    parameter real beta_ac    = 1.0     from (0:inf);
    parameter real beta_b     = 1.0     from (0:inf);
    parameter real tz_s       = 0.0     from (-inf:inf); // phase advance of each copy, s
    parameter real tz_a       = 0.0     from (-inf:inf);
    parameter real tz_ac      = 0.0     from (-inf:inf);
    parameter real tz_b       = 0.0     from (-inf:inf);

    // ICFOA- Z and ZC currents that follow Y directly
    parameter real gy_a       = 0.0     from (-inf:inf);
    parameter real gy_ac      = 0.0     from (-inf:inf);
    parameter real gy_b       = 0.0     from (-inf:inf);
    parameter real cy_a       = 0.0     from (-inf:inf);
    parameter real cy_ac      = 0.0     from (-inf:inf);
    parameter real cy_b       = 0.0     from (-inf:inf);

    // banks and Z node parasitics
    parameter real c_fixed    = 100p    from (0:inf);
    parameter real c_switched = 300p    from [0:inf);
    parameter real cz_s       = 0.15p   from [0:inf);
    parameter real cz_a       = 0.15p   from [0:inf);
    parameter real gz_s       = 10n     from [0:inf);
    parameter real gz_a       = 10n     from [0:inf);

    // buffers, open gain and output resistance
    parameter real g_s        = 1.0     from (0:inf);
    parameter real g_a        = 1.0     from (0:inf);
    parameter real rout_s     = 1k      from (0:inf);
    parameter real rout_a     = 200.0   from (0:inf);

    // pins
    parameter real idd        = 118u    from [0:inf);
    parameter real r_ibias    = 300k    from (0:inf);
    parameter real v_logic    = 20m     from (0:inf);    // width of the logic threshold

    // operating-point variables
    (* desc = "control voltage of the replica loop", units = "V" *)  real vc;
    (* desc = "centre frequency of the selected range", units = "Hz" *) real f0;
    (* desc = "quality factor of the selected range", units = "" *)  real q;

    real vdd, select, reference, code, g;
    real ix_s, ix_a, ix_b;
    real r1, r5, r4, k_s, g_r5, g_r4, gain_s, gain_a, c_1, c_2;

    // string of n units, odd-order triode terms of each unit's own voltage
    // Beyond u_limit the polynomial is continued on its slope there,
    // because the fitted fifth-order term turns the conductance negative
    // not far outside the fitted span.
    analog function real chain;
        input v, g, c3, c5, n, limit;
        real v, g, c3, c5, n, limit, u, knee, slope;
        begin
            u = v / n;
            if (abs(u) <= limit) begin
                chain = g * (u + c3 * u * u * u + c5 * u * u * u * u * u);
            end else begin
                knee = (u > 0.0) ? limit : -limit;
                slope = 1.0 + 3.0 * c3 * limit * limit + 5.0 * c5 * limit * limit * limit * limit;
                chain = g * (knee + c3 * knee * knee * knee + c5 * knee * knee * knee * knee * knee
                             + slope * (u - knee));
            end
        end
    endfunction

    // logic pin read against half the supply, continuous for the solver
    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        begin
            level = 0.5 * (1.0 + tanh((v - 0.5 * vdd) / width));
        end
    endfunction

    // trim segment k of the geometric reference, R(k) - R(k-1)
    analog function real segment;
        input k, nominal, step;
        real k, nominal, step;
        begin
            segment = nominal * pow(step, k - 15.0) * (1.0 - 1.0 / step);
        end
    endfunction

    analog begin

        // ------------------------------------------------------------------ control pins

        vdd = V(VDD, VSS);

        // the bank's transmission gate conducts while either half is on
        select = 1.0 - (1.0 - level(V(RANGE_ON, VSS), vdd, v_logic))
                     * level(V(RANGE_OFF, VSS), vdd, v_logic);

        // ------------------------------------------------------------------ replica loop

        reference = ref_nominal * pow(ref_step, -15.0)
            + segment(1.0, ref_nominal, ref_step) * level(V(T1, VSS), vdd, v_logic)
            + segment(2.0, ref_nominal, ref_step) * level(V(T2, VSS), vdd, v_logic)
            + segment(3.0, ref_nominal, ref_step) * level(V(T3, VSS), vdd, v_logic)
            + segment(4.0, ref_nominal, ref_step) * level(V(T4, VSS), vdd, v_logic)
            + segment(5.0, ref_nominal, ref_step) * level(V(T5, VSS), vdd, v_logic)
            + segment(6.0, ref_nominal, ref_step) * level(V(T6, VSS), vdd, v_logic)
            + segment(7.0, ref_nominal, ref_step) * level(V(T7, VSS), vdd, v_logic)
            + segment(8.0, ref_nominal, ref_step) * level(V(T8, VSS), vdd, v_logic)
            + segment(9.0, ref_nominal, ref_step) * level(V(T9, VSS), vdd, v_logic)
            + segment(10.0, ref_nominal, ref_step) * level(V(T10, VSS), vdd, v_logic)
            + segment(11.0, ref_nominal, ref_step) * level(V(T11, VSS), vdd, v_logic)
            + segment(12.0, ref_nominal, ref_step) * level(V(T12, VSS), vdd, v_logic)
            + segment(13.0, ref_nominal, ref_step) * level(V(T13, VSS), vdd, v_logic)
            + segment(14.0, ref_nominal, ref_step) * level(V(T14, VSS), vdd, v_logic)
            + segment(15.0, ref_nominal, ref_step) * level(V(T15, VSS), vdd, v_logic)
            + segment(16.0, ref_nominal, ref_step) * level(V(T16, VSS), vdd, v_logic)
            + segment(17.0, ref_nominal, ref_step) * level(V(T17, VSS), vdd, v_logic)
            + segment(18.0, ref_nominal, ref_step) * level(V(T18, VSS), vdd, v_logic)
            + segment(19.0, ref_nominal, ref_step) * level(V(T19, VSS), vdd, v_logic)
            + segment(20.0, ref_nominal, ref_step) * level(V(T20, VSS), vdd, v_logic)
            + segment(21.0, ref_nominal, ref_step) * level(V(T21, VSS), vdd, v_logic)
            + segment(22.0, ref_nominal, ref_step) * level(V(T22, VSS), vdd, v_logic)
            + segment(23.0, ref_nominal, ref_step) * level(V(T23, VSS), vdd, v_logic)
            + segment(24.0, ref_nominal, ref_step) * level(V(T24, VSS), vdd, v_logic)
            + segment(25.0, ref_nominal, ref_step) * level(V(T25, VSS), vdd, v_logic)
            + segment(26.0, ref_nominal, ref_step) * level(V(T26, VSS), vdd, v_logic)
            + segment(27.0, ref_nominal, ref_step) * level(V(T27, VSS), vdd, v_logic)
            + segment(28.0, ref_nominal, ref_step) * level(V(T28, VSS), vdd, v_logic)
            + segment(29.0, ref_nominal, ref_step) * level(V(T29, VSS), vdd, v_logic)
            + segment(30.0, ref_nominal, ref_step) * level(V(T30, VSS), vdd, v_logic)
            + segment(31.0, ref_nominal, ref_step) * level(V(T31, VSS), vdd, v_logic);

        // the code whose ladder value equals the reference left in circuit
        code = 15.0 + ln(reference / ref_nominal) / ln(ref_step);
        vc = vc_mid + vc_slope * (code - 15.0) + vc_curve * (code - 15.0) * (code - 15.0);
        g = g_unit * (1.0 + g_slope * (vc - vc_mid) + g_curve * (vc - vc_mid) * (vc - vc_mid));

        // ------------------------------------------------------------------ X tracking

        // each X follows the inverse of its Y about VCM through one pole
        I(p_s, VSS) <+ V(p_s, VCM) + alpha_s * V(IN, VCM);
        I(p_s, VSS) <+ ddt(V(p_s, VCM)) / (`M_TWO_PI * fx_s);
        I(p_a, VSS) <+ V(p_a, VCM) + alpha_a * V(BP, VCM);
        I(p_a, VSS) <+ ddt(V(p_a, VCM)) / (`M_TWO_PI * fx_a);
        I(p_b, VSS) <+ V(p_b, VCM) + alpha_b * V(LP, VCM);
        I(p_b, VSS) <+ ddt(V(p_b, VCM)) / (`M_TWO_PI * fx_b);

        // X impedance, resistance in series with inductance
        V(bx_s) <+ rx_s * I(bx_s) + lx_s * ddt(I(bx_s));
        V(bx_a) <+ rx_a * I(bx_a) + lx_a * ddt(I(bx_a));
        V(bx_b) <+ rx_b * I(bx_b) + lx_b * ddt(I(bx_b));
        ix_s = I(bx_s);
        ix_a = I(bx_a);
        ix_b = I(bx_b);
        I(x_s, VSS) <+ ddt(cx_s * V(x_s, VSS));
        I(x_a, VSS) <+ ddt(cx_a * V(x_a, VSS));
        I(x_b, VSS) <+ ddt(cx_b * V(x_b, VSS));

        // ------------------------------------------------------------------ resistor strings

        I(IN, x_s) <+ chain(V(IN, x_s), k_r1 * g, c3_unit, c5_unit, units_r1, u_limit) + ddt(c_r1 * V(IN, x_s));
        I(BP, x_a) <+ chain(V(BP, x_a), k_r5 * g, c3_unit, c5_unit, units_r5, u_limit) + ddt(c_r5 * V(BP, x_a));
        I(LP, x_b) <+ chain(V(LP, x_b), k_r4 * g, c3_unit, c5_unit, units_r4, u_limit) + ddt(c_r4 * V(LP, x_b));

        // ------------------------------------------------------------------ Z outputs

        // ix is the current out of each X pin, and Z of S copies it into its
        // bank. Z of A, ZC of A and Z of B return it inverted, into the bank
        // of A and into X of S, and each of them also carries a current that
        // follows its Y.
        I(z_s, VSS) <+ -beta_s * (ix_s + tz_s * ddt(ix_s));
        I(z_a, VSS) <+ beta_a * (ix_a + tz_a * ddt(ix_a));
        I(x_s, VSS) <+ beta_ac * (ix_a + tz_ac * ddt(ix_a));
        I(x_s, VSS) <+ beta_b * (ix_b + tz_b * ddt(ix_b));
        I(z_a, VSS) <+ -gy_a * V(BP, VCM) - cy_a * ddt(V(BP, VCM));
        I(x_s, VSS) <+ -gy_ac * V(BP, VCM) - cy_ac * ddt(V(BP, VCM));
        I(x_s, VSS) <+ -gy_b * V(LP, VCM) - cy_b * ddt(V(LP, VCM));

        // ------------------------------------------------------------------ banks

        // The switched part is parked at the Z node's DC level while open,
        // so it draws current only while the range switch is closed.
        I(z_s, VSS) <+ ddt((c_fixed + cz_s) * V(z_s, VCM)) + select * ddt(c_switched * V(z_s, VCM));
        I(z_a, VSS) <+ ddt((c_fixed + cz_a) * V(z_a, VCM)) + select * ddt(c_switched * V(z_a, VCM));
        I(z_s, VSS) <+ gz_s * V(z_s, VCM);
        I(z_a, VSS) <+ gz_a * V(z_a, VCM);

        // ------------------------------------------------------------------ buffers

        I(BP, VSS) <+ (V(BP, VCM) - g_s * V(z_s, VCM)) / rout_s;
        I(LP, VSS) <+ (V(LP, VCM) - g_a * V(z_a, VCM)) / rout_a;

        // ------------------------------------------------------------------ supply and bias

        I(VDD, VSS) <+ idd;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;

        // ------------------------------------------------------------------ own f0 and Q

        // small-signal KHN terms: each string behind its X resistance, each
        // buffer loaded by the string it drives, R1's X carrying the loop currents
        r1 = units_r1 / (k_r1 * g);
        r5 = units_r5 / (k_r5 * g);
        r4 = units_r4 / (k_r4 * g);
        k_s = r1 / (r1 + rx_s);
        g_r5 = (1.0 + alpha_a) / (r5 + rx_a);
        g_r4 = (1.0 + alpha_b) / (r4 + rx_b);
        gain_s = g_s / (1.0 + rout_s * g_r5);
        gain_a = g_a / (1.0 + rout_a * g_r4);
        c_1 = c_fixed + cz_s + select * c_switched;
        c_2 = c_fixed + cz_a + select * c_switched;
        f0 = sqrt(beta_s * k_s * (beta_b * g_r4 + gy_b) * gain_s * (beta_a * g_r5 + gy_a) * gain_a
                  / (c_1 * c_2)) / `M_TWO_PI;
        q = `M_TWO_PI * f0 * c_1 / (beta_s * k_s * (beta_ac * g_r5 + gy_ac) * gain_s);
    end

endmodule
