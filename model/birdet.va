// ---------------------------------------------------------------------------
// birdet.va  behavioural envelope model of the Birdet detector
// ---------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module birdet_va(VDD, VSS, EN, VCM, RF_REF, RF_FB, ERR, ENV_REF, ENV_FB);
    inout VDD, VSS, EN, VCM, RF_REF, RF_FB, ERR, ENV_REF, ENV_FB;
    electrical VDD, VSS, EN, VCM, RF_REF, RF_FB, ERR, ENV_REF, ENV_FB;
    electrical square1_ref, square2_ref, held_ref;
    electrical square1_fb, square2_fb, held_fb;
    electrical held_err;

    // ---- input load and amplitude filter
    parameter real c_in          = 0.7e-12 from [0:inf);
    parameter real g_in          = 0.0     from [0:inf);
    parameter real f_square      = 100e6   from (0:inf);

    // ---- static curves: env = e0 + e1 a + e2 a^2 + e3 a^3
    parameter real ref_e0        = 1.5;
    parameter real ref_e1        = 0.8;
    parameter real ref_e2        = 0.0;
    parameter real ref_e3        = 0.0;
    parameter real fb_e0         = 1.5;
    parameter real fb_e1         = 0.8;
    parameter real fb_e2         = 0.0;
    parameter real fb_e3         = 0.0;

    // ---- envelope poles and carrier ripple
    parameter real ref_tau       = 20e-9   from [0:inf);
    parameter real fb_tau        = 20e-9   from [0:inf);
    parameter real ref_ripple    = 0.0;
    parameter real fb_ripple     = 0.0;
    parameter real r_env         = 1       from (0:inf);

    // ---- difference amplifier
    parameter real diff_gain     = 1.0;
    parameter real diff_offset   = 0.0;
    parameter real diff_tau      = 20e-9   from [0:inf);
    parameter real r_err         = 10      from (0:inf);
    parameter real r_arm         = 50e3    from (0:inf);

    // ---- supply and enable
    parameter real idd           = 0.76e-3 from [0:inf);
    parameter real en_width      = 0.1     from (0:inf);

    real tau_square, on, amp_ref, amp_fb, static_ref, static_fb;

    analog begin
        tau_square = 1.0 / (2.0 * `M_PI * f_square);
        on = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * V(VDD, VSS)) / en_width));

        // input load
        I(RF_REF, VSS) <+ g_in * V(RF_REF, VSS) + c_in * ddt(V(RF_REF, VSS));
        I(RF_FB, VSS)  <+ g_in * V(RF_FB, VSS)  + c_in * ddt(V(RF_FB, VSS));

        // amplitude: square, two low-pass poles, square root
        I(square1_ref, VSS) <+ V(square1_ref, VSS) - V(RF_REF, VSS) * V(RF_REF, VSS);
        I(square1_ref, VSS) <+ ddt(tau_square * V(square1_ref, VSS));
        I(square2_ref, VSS) <+ V(square2_ref, VSS) - V(square1_ref, VSS);
        I(square2_ref, VSS) <+ ddt(tau_square * V(square2_ref, VSS));
        I(square1_fb, VSS)  <+ V(square1_fb, VSS) - V(RF_FB, VSS) * V(RF_FB, VSS);
        I(square1_fb, VSS)  <+ ddt(tau_square * V(square1_fb, VSS));
        I(square2_fb, VSS)  <+ V(square2_fb, VSS) - V(square1_fb, VSS);
        I(square2_fb, VSS)  <+ ddt(tau_square * V(square2_fb, VSS));
        amp_ref = sqrt(2.0 * max(V(square2_ref, VSS), 0.0) + 1e-12);
        amp_fb  = sqrt(2.0 * max(V(square2_fb, VSS), 0.0) + 1e-12);

        // static curve and envelope pole
        static_ref = ref_e0 + amp_ref * (ref_e1 + amp_ref * (ref_e2 + amp_ref * ref_e3));
        static_fb  = fb_e0  + amp_fb  * (fb_e1  + amp_fb  * (fb_e2  + amp_fb  * fb_e3));
        I(held_ref, VSS) <+ V(held_ref, VSS) - static_ref;
        I(held_ref, VSS) <+ ddt(ref_tau * V(held_ref, VSS));
        I(held_fb, VSS)  <+ V(held_fb, VSS) - static_fb;
        I(held_fb, VSS)  <+ ddt(fb_tau * V(held_fb, VSS));

        // ENV outputs with the carrier ripple
        I(ENV_REF, VSS) <+ (V(ENV_REF, VSS) - on * (V(held_ref, VSS) + ref_ripple * V(RF_REF, VSS))) / r_env;
        I(ENV_FB, VSS)  <+ (V(ENV_FB, VSS)  - on * (V(held_fb, VSS)  + fb_ripple  * V(RF_FB, VSS)))  / r_env;

        // difference amplifier about VCM
        I(VCM, ENV_REF) <+ V(VCM, ENV_REF) / r_arm;
        I(ERR, ENV_FB)  <+ V(ERR, ENV_FB) / r_arm;
        I(held_err, VSS) <+ V(held_err, VSS) - (V(VCM, VSS) + diff_offset + diff_gain * V(ENV_REF, ENV_FB));
        I(held_err, VSS) <+ ddt(diff_tau * V(held_err, VSS));
        I(ERR, VSS) <+ (V(ERR, VSS) - on * V(held_err, VSS)) / r_err;

        // supply
        I(VDD, VSS) <+ on * idd;
    end
endmodule
