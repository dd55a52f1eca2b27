// =============================================================================
// nonda.va  Behavioural model of the NONDA clock doubler
// =============================================================================

// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay, but ngspice then gives wrong results, so every delay and filter
// below is an RC section written with ddt. Internal nodes that carry a signal
// voltage have a unit conductance to vss.

`include "constants.vams"
`include "disciplines.vams"

module nonda(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;
    electrical na, nb, grf, glo, rfl, gd, gc, bd, bc, s1, s2, s3, s4, oc;

    // -------------------------------------------------------------------------
    // Splitter
    // -------------------------------------------------------------------------

    parameter real r_rc_ohm             = 85.0    from (0:inf);
    parameter real c_rc_f               = 1.66e-12 from (0:inf);
    parameter real c_cr_f               = 1.30e-12 from (0:inf);
    parameter real c_crp_f              = 0.36e-12 from [0:inf);
    parameter real r_cr_ohm             = 85.0    from (0:inf);
    parameter real c_pin_f              = 10e-15  from [0:inf);
    parameter real coupling_rf          = 0.9     from [0:inf);
    parameter real coupling_lo          = 0.9     from [0:inf);
    parameter real feed_tau_s           = 7e-9    from (0:inf);
    parameter real h2_rf_s_per_v        = 0.0;
    parameter real h2_rf_f_per_v        = 0.0;
    parameter real h2_lo_s_per_v        = 0.0;
    parameter real h2_lo_f_per_v        = 0.0;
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
    parameter real trim_step_v          = 4e-3;
    parameter integer trim_code         = 8       from [0:15];
    parameter real vcm_out_v            = 1.4;
    parameter real supply_a             = 4.4e-3  from [0:inf);

    real v_rf, v_lo, v_lo_raw, shift, gain_port, clip_rf, clip_lo, sq_rf, sq_lo;
    real t_rf, t_a, t_b, i_full, i_mult, i_leak, v_dc, v_od, v_oc;

    analog begin

        // ---------------------------------------------------------------------
        // RC and CR branches, port loads
        // ---------------------------------------------------------------------

        I(in, na)  <+ V(in, na) / r_rc_ohm;
        I(na, vss) <+ c_rc_f * ddt(V(na, vss));
        I(in, nb)  <+ c_cr_f * ddt(V(in, nb));
        I(nb, vss) <+ V(nb, vss) / r_cr_ohm + c_crp_f * ddt(V(nb, vss));
        I(in, vss) <+ c_pin_f * ddt(V(in, vss));

        // gate coupling MIM against its bias feed
        I(grf, vss) <+ V(grf, vss) + feed_tau_s * ddt(V(grf, vss))
                       - coupling_rf * feed_tau_s * ddt(V(na, vss));
        I(glo, vss) <+ V(glo, vss) + feed_tau_s * ddt(V(glo, vss))
                       - coupling_lo * feed_tau_s * ddt(V(nb, vss));

        // The gates' nonlinear charge draws a 2f current from each node, and
        // the branch turns it into the port harmonic. Its incremental
        // capacitance and conductance can be negative, so each gate's swing
        // in it is limited where they would reach a quarter of the branch's
        // own. That leaves a working branch untouched and keeps a nearly
        // empty one stable.
        clip_rf = 0.25 * min(c_rc_f / (abs(h2_rf_f_per_v) * coupling_rf + 1e-30),
                             1.0 / (r_rc_ohm * (abs(h2_rf_s_per_v) * coupling_rf + 1e-30)));
        clip_lo = 0.25 * min((c_cr_f + c_crp_f) / (abs(h2_lo_f_per_v) * coupling_lo + 1e-30),
                             1.0 / (r_cr_ohm * (abs(h2_lo_s_per_v) * coupling_lo + 1e-30)));
        sq_rf = V(grf, vss) * clip_rf * tanh(V(grf, vss) / clip_rf);
        sq_lo = V(glo, vss) * clip_lo * tanh(V(glo, vss) / clip_lo);
        I(na, vss) <+ h2_rf_s_per_v * sq_rf + h2_rf_f_per_v * ddt(sq_rf);
        I(nb, vss) <+ h2_lo_s_per_v * sq_lo + h2_lo_f_per_v * ddt(sq_lo);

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
        v_lo_raw  = V(glo, vss);
        v_lo      = gain_port * (v_lo_raw * cos(shift)
                    - sin(shift) * ddt(v_lo_raw) / (2.0 * `M_PI * center_hz));

        // Gilbert product: lower pair steers the tail into the two quad pairs
        t_rf   = tanh((v_rf + offset_rf_v) / vsat_rf_v);
        t_a    = tanh((v_lo + offset_quad_a_v) / vsat_lo_v);
        t_b    = tanh((v_lo + offset_quad_b_v) / vsat_lo_v);
        i_full = gain_conversion * vsat_rf_v * vsat_lo_v;
        i_mult = 0.5 * i_full * ((1.0 + t_rf) * t_a - (1.0 - t_rf) * t_b);

        // single-ended lo drive: charge at the quad's source nodes
        i_leak = leak_lo_s * v_lo + leak_lo_f * ddt(v_lo);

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
