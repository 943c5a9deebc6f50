// ----------------------------------------------------------------------------
// demkap.va   behavioural model of the demkap filter
// ----------------------------------------------------------------------------
// Differential equations of the gm-C follower-integrator and its floating
// capacitance multiplier. Every parameter comes from block simulations at
// one corner (model/characterise.py). Voltages inside the multiplier are
// deviations from vref, so its internal nodes sit near 0 V.
//
// Current conventions follow the admittance bench: a floating conductance g
// draws g (v_outp - v_outn) out of outp and pushes it into outn.
//
// Continuous-time only. OpenVAF compiles cross, timer, transition, idtmod
// and absdelay into wrong results, so the select bits and pd are decoded
// with a smooth threshold instead of events.
//
// pd high turns off every current that reaches the outputs, those of the
// transconductor with its output conductance, of the common-mode loop and
// of the CCCS. The outputs are then joined by g_join, which stands for the
// circuit's power-down switch and is no characterised figure, and each
// leaks to vss through g_leak, so that no node floats. The multiplier's
// leakage and the damper stay, since they are passive.

`include "constants.vams"
`include "disciplines.vams"

module demkap_model(inp, inn, outp, outn, k3, k2, k1, k0, pd, vss);
  inout inp, inn, outp, outn, k3, k2, k1, k0, pd, vss;
  electrical inp, inn, outp, outn, k3, k2, k1, k0, pd, vss;
  electrical x, vz, e, d;

  // transconductor
  parameter real gm_in  = 3.1e-6  from (0:inf);   // signal pair, S
  parameter real vl_in  = 0.1     from (0:inf);   // its linear range, V
  parameter real gm_fb  = 3.1e-6  from (0:inf);   // feedback pair, S
  parameter real vl_fb  = 0.1     from (0:inf);
  parameter real g_out  = 0.0     from [0:inf);   // output conductance, floating
  parameter real g_cm   = 10e-6   from (0:inf);   // common-mode loop

  // VCVS, OTA1 over OTA2
  parameter real alpha  = 2.0     from (0:inf);
  parameter real vl1    = 0.15    from (0:inf);   // OTA1 linear range
  parameter real vl2    = 0.15    from (0:inf);   // OTA2 linear range

  // conveyor and C_L
  parameter real ax     = 0.8     from (0:inf);   // Y to X gain
  parameter real rx     = 280e3   from (0:inf);   // X resistance, Ohm
  parameter real cl     = 10e-12  from (0:inf);
  parameter real i_zos  = 0.0;                    // Z offset, referred to vz

  // vz node, OTA3 and the lag-lead
  parameter real rz     = 5e6     from (0:inf);   // 1/g_m3
  parameter real vl3    = 0.07    from (0:inf);   // OTA3 and OTA4 range
  parameter real fp2    = 30e3    from (0:inf);   // vz pole at code 2
  parameter real fp5    = 30e3    from (0:inf);
  parameter real fp10   = 30e3    from (0:inf);
  parameter real fz2    = 300e3   from (0:inf);   // vz zero at code 2
  parameter real fz5    = 300e3   from (0:inf);
  parameter real fz10   = 300e3   from (0:inf);

  // CCCS gain per code
  parameter real beta2  = 10.0    from (0:inf);
  parameter real beta5  = 25.0    from (0:inf);
  parameter real beta10 = 50.0    from (0:inf);

  // output network
  parameter real g_par  = 0.0     from [0:inf);   // multiplier leakage, floating
  parameter real rd     = 50e3    from (0:inf);   // damper
  parameter real cd     = 10e-12  from (0:inf);

  // power-down
  parameter real g_join = 10e-6   from (0:inf);   // outputs joined, floating
  parameter real g_leak = 1e-9    from (0:inf);   // each output to vss

  // select inputs
  parameter real v_logic = 0.6    from (0:inf);   // half of vddc
  parameter real v_edge  = 0.02   from (0:inf);   // width of the smooth threshold

  real v_in, v_out, cm_in, cm_out;
  real i_tc, v_y, ratio, i_cl, i_out;
  real code, beta, fp, fz, c_e, r_e, i_3;
  real on;

  // piecewise-linear value over codes 0, 2, 5 and 10, zero at code 0
  analog function real per_code;
    input c, y2, y5, y10;
    real c, y2, y5, y10;
    begin
      if (c <= 2.0)
        per_code = y2 * c / 2.0;
      else if (c <= 5.0)
        per_code = y2 + (y5 - y2) * (c - 2.0) / 3.0;
      else
        per_code = y5 + (y10 - y5) * (c - 5.0) / 5.0;
    end
  endfunction

  // same, held at the code-2 value below code 2
  analog function real per_code_held;
    input c, y2, y5, y10;
    real c, y2, y5, y10;
    begin
      if (c <= 2.0)
        per_code_held = y2;
      else if (c <= 5.0)
        per_code_held = y2 + (y5 - y2) * (c - 2.0) / 3.0;
      else
        per_code_held = y5 + (y10 - y5) * (c - 5.0) / 5.0;
    end
  endfunction

  analog begin
    // select code
    code = 8.0 * 0.5 * (1.0 + tanh((V(k3, vss) - v_logic) / v_edge))
         + 4.0 * 0.5 * (1.0 + tanh((V(k2, vss) - v_logic) / v_edge))
         + 2.0 * 0.5 * (1.0 + tanh((V(k1, vss) - v_logic) / v_edge))
         + 1.0 * 0.5 * (1.0 + tanh((V(k0, vss) - v_logic) / v_edge));
    beta = per_code(code, beta2, beta5, beta10);

    // power-down, 1 with pd low and 0 with pd high
    on = 0.5 * (1.0 - tanh((V(pd, vss) - v_logic) / v_edge));
    fp   = per_code_held(code, fp2, fp5, fp10);
    fz   = per_code_held(code, fz2, fz5, fz10);

    // transconductor, i = G_s v_in - G_f v_out
    v_in   = V(inp, inn);
    v_out  = V(outp, outn);
    i_tc   = gm_in * vl_in * tanh(v_in / vl_in)
           - gm_fb * vl_fb * tanh(v_out / vl_fb);
    I(outp, outn) <+ on * (-i_tc + g_out * v_out);

    // output common mode follows the input's
    cm_in  = 0.5 * (V(inp, vss) + V(inn, vss));
    cm_out = 0.5 * (V(outp, vss) + V(outn, vss));
    I(outp, vss) <+ on * g_cm * (cm_out - cm_in);
    I(outn, vss) <+ on * g_cm * (cm_out - cm_in);

    // VCVS, OTA2 inverts OTA1's tanh; the ratio is held under 1 smoothly
    ratio = alpha * (vl1 / vl2) * tanh(v_out / vl1);
    ratio = ratio / pow(1.0 + pow(abs(ratio) / 0.995, 20.0), 0.05);
    v_y   = vl2 * 0.5 * ln((1.0 + ratio) / (1.0 - ratio));

    // conveyor, X follows Y through r_x onto C_L
    I(x) <+ (V(x) - ax * v_y) / rx;
    I(x) <+ ddt(cl * V(x));
    i_cl = (ax * v_y - V(x)) / rx;

    // Z current and offset into vz, OTA3 as a tanh load
    i_3 = vl3 / rz;
    I(vz) <+ -(i_cl + i_zos);
    I(vz) <+ i_3 * tanh(V(vz) / vl3);

    // lag-lead, C_e and R_e from the pole and zero at this code
    c_e = (1.0 / rz) * (1.0 / (`M_TWO_PI * fp) - 1.0 / (`M_TWO_PI * fz));
    c_e = max(c_e, 1e-18);
    r_e = 1.0 / (`M_TWO_PI * fz * c_e);
    I(vz, e) <+ V(vz, e) / r_e;
    I(e) <+ ddt(c_e * V(e));

    // CCCS, OTA4 draws beta I_CL out of outp into outn
    i_out = beta * i_3 * tanh(V(vz) / vl3);
    I(outp, outn) <+ on * i_out;

    // multiplier leakage and damper
    I(outp, outn) <+ g_par * v_out;
    I(outp, d) <+ V(outp, d) / rd;
    I(d, outn) <+ ddt(cd * V(d, outn));

    // power-down join and leak
    I(outp, outn) <+ (1.0 - on) * g_join * v_out;
    I(outp, vss) <+ (1.0 - on) * g_leak * V(outp, vss);
    I(outn, vss) <+ (1.0 - on) * g_leak * V(outn, vss);
  end
endmodule
