// =============================================================================
// nonda.va  Behavioural model of the NONDA clock doubler
// =============================================================================

// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay, but ngspice then gives wrong results, so every delay and filter
// below is an RC section written with ddt. The filter and stage nodes (bh,
// rfl, gc, bd, bc, s1 to s4, oc) carry a signal voltage on a unit
// conductance to vss, and env carries a current in amperes the same way.

`include "constants.vams"
`include "disciplines.vams"

module nonda(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical bh, env, bal, na, nb, grf, rfl, gd, gc, bd, bc, s1, s2, s3, s4, oc;

    // Nodes bal, na, nb, grf and gd carry differential voltages, and the
    // impedances on them are differential, twice those of one side.

    // -------------------------------------------------------------------------
    // Balun
    // -------------------------------------------------------------------------

    parameter real g_pin_s              = 0.0     from [0:inf);
    parameter real c_pin_f              = 0.1e-12 from [0:inf);
    parameter real gm_bal_s             = 0.02    from (0:inf);
    parameter real tau_bal_s            = 20e-12  from [0:inf);
    parameter real i_bal_a              = 2.4e-3  from (0:inf);
    parameter real r_bal_ohm            = 1200.0  from (0:inf);
    parameter real c_bal_f              = 0.1e-12 from [0:inf);
    parameter real cm_fraction_bal      = 0.0     from [0:inf);
    parameter real h2_bal               = 0.0     from [0:inf);
    parameter real h2_bal_deg           = 0.0;
    parameter real h2_envelope_s        = 2e-9    from (0:inf);

    // -------------------------------------------------------------------------
    // Splitter
    // -------------------------------------------------------------------------

    parameter real r_rc_ohm             = 1300.0  from (0:inf);
    parameter real c_rc_node_f          = 20e-15  from [0:inf);
    parameter real c_rc_f               = 1.6e-12 from (0:inf);
    parameter real r_feed_ohm           = 2000.0  from (0:inf);
    parameter real c_rf_gate_f          = 0.2e-12 from (0:inf);
    parameter real c_cr_f               = 0.2e-12 from (0:inf);
    parameter real r_cr_ohm             = 630.0   from (0:inf);
    parameter real c_crp_f              = 0.2e-12 from [0:inf);
    parameter real c_split_f            = 5e-15   from [0:inf);
    parameter real port_gain_error_db   = 0.0;
    parameter real port_phase_error_deg = 0.0;
    parameter real center_hz            = 1.125e9 from (0:inf);

    // -------------------------------------------------------------------------
    // Multiplier
    // -------------------------------------------------------------------------

    parameter real gain_conversion      = 0.05;   // A/V^2, signed
    parameter real vsat_rf_v            = 0.3     from (0:inf);
    parameter real vsat_lo_v            = 0.3     from (0:inf);
    parameter real lag_rf_s             = 10e-12  from [0:inf);
    parameter real offset_rf_v          = 0.0;
    parameter real offset_quad_a_v      = 0.0;
    parameter real offset_quad_b_v      = 0.0;
    parameter real leak_lo_s            = 0.0;
    parameter real leak_lo_f            = 0.0;
    parameter real r_load_ohm           = 1124.0  from (0:inf);
    parameter real c_load_f             = 60e-15  from [0:inf);
    parameter real cm_2f_per_v          = 0.0;
    parameter real cm_2f_tau_s          = 0.0;

    // -------------------------------------------------------------------------
    // Buffer, trim and supply
    // -------------------------------------------------------------------------

    parameter real coupling_tau_s       = 2.8e-9  from (0:inf);
    parameter real gain_buffer          = 1.0     from (0:inf);
    parameter real zero_s               = 0.38e-9 from [0:inf);
    parameter real pole_s               = 0.13e-9 from [0:inf);
    parameter real pole_hf_s            = 38e-12  from [0:inf);
    parameter real cm_gain_buffer       = 0.0;
    parameter real cm_deriv_s           = 0.0;
    parameter real cm_pole_s            = 20e-12  from [0:inf);
    parameter real vsat_buffer_v        = 1.0     from (0:inf);
    parameter real imbalance_out        = 0.0;
    parameter real offset_out_v         = 0.0;
    parameter real trim_step_v          = -2.9e-3;
    parameter integer trim_code         = 8       from [0:15];
    parameter real vcm_out_v            = 1.4;
    parameter real supply_a             = 4.4e-3  from [0:inf);

    real x_bal, y_bal, power_bal, i_lim, phase_h2, i_h2;
    real v_rf, v_lo, v_lo_raw, shift, gain_port;
    real t_rf, t_a, t_b, i_full, i_mult, i_leak, v_dc, v_od, v_oc;

    analog begin

        // ---------------------------------------------------------------------
        // Balun
        // ---------------------------------------------------------------------

        I(in, vss) <+ g_pin_s * V(in, vss) + c_pin_f * ddt(V(in, vss));

        // Both stages limit, so one tanh on the output current stands for
        // them; the pole ahead of it keeps the small-signal phase.
        I(bh, vss) <+ V(bh, vss) + tau_bal_s * ddt(V(bh, vss)) - V(in, vss);
        x_bal = V(bh, vss);
        i_lim = i_bal_a * tanh(gm_bal_s * x_bal / i_bal_a);

        // The output current's differential 2f is a product term: bh and
        // its quadrature form a unit phasor whose square turns at 2f with no
        // DC and no dependence on the drive level. Its amplitude follows the
        // limiter's fundamental, averaged on env, and h2_bal_deg is its
        // phase less twice the fundamental's.
        y_bal     = -ddt(x_bal) / (2.0 * `M_PI * center_hz);
        power_bal = x_bal * x_bal + y_bal * y_bal + 1e-9;
        I(env, vss) <+ V(env, vss) + h2_envelope_s * ddt(V(env, vss))
                       - 2.0 * i_lim * x_bal / sqrt(power_bal);
        phase_h2  = h2_bal_deg * `M_PI / 180.0;
        i_h2      = h2_bal * V(env, vss) * ((x_bal * x_bal - y_bal * y_bal) * cos(phase_h2)
                    - 2.0 * x_bal * y_bal * sin(phase_h2)) / power_bal;

        I(bal, vss) <+ V(bal, vss) / r_bal_ohm + c_bal_f * ddt(V(bal, vss))
                       - i_lim - i_h2;

        // ---------------------------------------------------------------------
        // RC and CR branches, loads of the balun
        // ---------------------------------------------------------------------

        I(bal, na)  <+ V(bal, na) / r_rc_ohm;
        I(na, vss)  <+ c_rc_node_f * ddt(V(na, vss));
        I(na, grf)  <+ c_rc_f * ddt(V(na, grf));
        I(grf, vss) <+ V(grf, vss) / r_feed_ohm + c_rf_gate_f * ddt(V(grf, vss));
        I(bal, nb)  <+ c_cr_f * ddt(V(bal, nb));
        I(nb, vss)  <+ V(nb, vss) / r_cr_ohm + c_crp_f * ddt(V(nb, vss));
        I(bal, vss) <+ c_split_f * ddt(V(bal, vss));

        // ---------------------------------------------------------------------
        // Multiplier
        // ---------------------------------------------------------------------

        // The lower pair's current lags its gate, so the product is not in
        // quadrature where it is formed. An all-pass keeps the amplitude.
        I(rfl, vss) <+ V(rfl, vss) + lag_rf_s * ddt(V(rfl, vss))
                       - V(grf, vss) + lag_rf_s * ddt(V(grf, vss));
        v_rf = V(rfl, vss);

        // port gain and phase error, applied to lo near the band centre
        shift     = port_phase_error_deg * `M_PI / 180.0;
        gain_port = pow(10.0, port_gain_error_db / 20.0);
        v_lo_raw  = V(nb, vss);
        v_lo      = gain_port * (v_lo_raw * cos(shift)
                    - sin(shift) * ddt(v_lo_raw) / (2.0 * `M_PI * center_hz));

        // Gilbert product: lower pair steers the tail into the two quad pairs
        t_rf   = tanh((v_rf + offset_rf_v) / vsat_rf_v);
        t_a    = tanh((v_lo + offset_quad_a_v) / vsat_lo_v);
        t_b    = tanh((v_lo + offset_quad_b_v) / vsat_lo_v);
        i_full = gain_conversion * vsat_rf_v * vsat_lo_v;
        i_mult = 0.5 * i_full * ((1.0 + t_rf) * t_a - (1.0 - t_rf) * t_b);

        // The balun's common mode reaches the quad's gates in phase and
        // leaks to gp,gn at f through the quad's source nodes.
        i_leak = cm_fraction_bal * (leak_lo_s * v_lo + leak_lo_f * ddt(v_lo));

        // differential load at gp,gn
        I(gd, vss) <+ V(gd, vss) / r_load_ohm + c_load_f * ddt(V(gd, vss))
                      - i_mult - i_leak;

        // common-mode 2f at gp,gn from the lo feedthrough
        I(gc, vss) <+ V(gc, vss) - cm_2f_per_v * v_lo * v_lo
                      - cm_2f_tau_s * ddt(v_lo * v_lo);

        // ---------------------------------------------------------------------
        // Buffer
        // ---------------------------------------------------------------------

        // AC coupling into bp,bn
        I(bd, vss) <+ V(bd, vss) + coupling_tau_s * ddt(V(bd, vss))
                      - coupling_tau_s * ddt(V(gd, vss));

        // two equal degenerated stages, each with its lead, lag and load pole
        I(s1, vss) <+ V(s1, vss) + pole_s * ddt(V(s1, vss))
                      - gain_buffer * (V(bd, vss) + zero_s * ddt(V(bd, vss)));
        I(s2, vss) <+ V(s2, vss) + pole_hf_s * ddt(V(s2, vss)) - V(s1, vss);
        I(s3, vss) <+ V(s3, vss) + pole_s * ddt(V(s3, vss))
                      - (V(s2, vss) + zero_s * ddt(V(s2, vss)));
        I(s4, vss) <+ V(s4, vss) + pole_hf_s * ddt(V(s4, vss)) - V(s3, vss);

        // common mode through the coupling and the split tails
        I(bc, vss) <+ V(bc, vss) + coupling_tau_s * ddt(V(bc, vss))
                      - coupling_tau_s * ddt(V(gc, vss));
        I(oc, vss) <+ V(oc, vss) + cm_pole_s * ddt(V(oc, vss))
                      - cm_gain_buffer * V(bc, vss) - cm_deriv_s * ddt(V(bc, vss));

        // ---------------------------------------------------------------------
        // Outputs, offset and trim
        // ---------------------------------------------------------------------

        v_dc = offset_out_v + (trim_code - 8) * trim_step_v;
        v_od = vsat_buffer_v * tanh(V(s4, vss) / vsat_buffer_v) + v_dc;
        v_oc = V(oc, vss);
        V(outp, vss) <+ vcm_out_v + 0.5 * (1.0 + 0.5 * imbalance_out) * v_od + v_oc;
        V(outn, vss) <+ vcm_out_v - 0.5 * (1.0 - 0.5 * imbalance_out) * v_od + v_oc;

        I(vdd, vss) <+ supply_a;
    end
endmodule
