`include "constants.vams"
`include "disciplines.vams"

// Defaults are the parameters that the model bench extracted at tt (27 C, 3.3 V) on the
// extracted core, in `signoff sim signoff/livquad.toml model --corner tt` (run folder
// build/signoff/livquad.sim.model/spec/model/tt).

module livquad_model(vo1, vo2, fout, en, t4, t3, t2, t1, t0);
inout vo1, vo2, fout, en, t4, t3, t2, t1, t0;
electrical vo1, vo2, fout, en, t4, t3, t2, t1, t0;
electrical z1, z2, zs;           // z nodes, and C2 behind R_S
electrical lag1, lag2;           // transconductor inputs after their lag
electrical w1, dw1, w2, dw2;     // buffer outputs less VCM, and their scaled slopes
electrical peak, trough;         // detector holds
electrical integral, vc;         // integrator state and V_C

// LEVELS
(*type="instance"*) parameter real vdd = 3.3 from (0:inf);
(*type="instance"*) parameter real vddd = 1.2 from (0:inf);
(*type="instance"*) parameter real vcm = 0.58*vdd;
(*type="instance"*) parameter real vcmz = 0.920451;                      // z-node common mode
(*type="instance"*) parameter real vzpre = 1.04191;                      // z1 hold level while EN is low
(*type="instance"*) parameter real amp_set = 0.5 from (0:inf);           // VSET - VCM

// TRANSCONDUCTORS AT CODE 16
(*type="instance"*) parameter real gm1 = 9.05894e-06 from (0:inf);
(*type="instance"*) parameter real gm2 = 9.05894e-06 from (0:inf);
(*type="instance"*) parameter real tau_gm1 = 1.52936e-09 from [0:inf);
(*type="instance"*) parameter real tau_gm2 = 1.52936e-09 from [0:inf);
(*type="instance"*) parameter real rz1 = 4.81566e+07 from (0:inf);
(*type="instance"*) parameter real rz2 = 4.81566e+07 from (0:inf);

// TRIM BANK
// gm at each code over gm at code 16, the same for both banks
(*type="instance"*) parameter real bank_00 = 0.759355 from (0:inf);
(*type="instance"*) parameter real bank_01 = 0.771928 from (0:inf);
(*type="instance"*) parameter real bank_02 = 0.784925 from (0:inf);
(*type="instance"*) parameter real bank_03 = 0.798361 from (0:inf);
(*type="instance"*) parameter real bank_04 = 0.812251 from (0:inf);
(*type="instance"*) parameter real bank_05 = 0.826638 from (0:inf);
(*type="instance"*) parameter real bank_06 = 0.841539 from (0:inf);
(*type="instance"*) parameter real bank_07 = 0.85698 from (0:inf);
(*type="instance"*) parameter real bank_08 = 0.871467 from (0:inf);
(*type="instance"*) parameter real bank_09 = 0.885864 from (0:inf);
(*type="instance"*) parameter real bank_10 = 0.90074 from (0:inf);
(*type="instance"*) parameter real bank_11 = 0.916116 from (0:inf);
(*type="instance"*) parameter real bank_12 = 0.932007 from (0:inf);
(*type="instance"*) parameter real bank_13 = 0.948462 from (0:inf);
(*type="instance"*) parameter real bank_14 = 0.965501 from (0:inf);
(*type="instance"*) parameter real bank_15 = 0.98315 from (0:inf);
(*type="instance"*) parameter real bank_16 = 1.0 from (0:inf);
(*type="instance"*) parameter real bank_17 = 1.01646 from (0:inf);
(*type="instance"*) parameter real bank_18 = 1.03346 from (0:inf);
(*type="instance"*) parameter real bank_19 = 1.05103 from (0:inf);
(*type="instance"*) parameter real bank_20 = 1.06917 from (0:inf);
(*type="instance"*) parameter real bank_21 = 1.08796 from (0:inf);
(*type="instance"*) parameter real bank_22 = 1.1074 from (0:inf);
(*type="instance"*) parameter real bank_23 = 1.12753 from (0:inf);
(*type="instance"*) parameter real bank_24 = 1.14707 from (0:inf);
(*type="instance"*) parameter real bank_25 = 1.16584 from (0:inf);
(*type="instance"*) parameter real bank_26 = 1.18523 from (0:inf);
(*type="instance"*) parameter real bank_27 = 1.20525 from (0:inf);
(*type="instance"*) parameter real bank_28 = 1.22593 from (0:inf);
(*type="instance"*) parameter real bank_29 = 1.24732 from (0:inf);
(*type="instance"*) parameter real bank_30 = 1.26944 from (0:inf);
(*type="instance"*) parameter real bank_31 = 1.29233 from (0:inf);

// BUFFERS
// w - VCM = -beta (z - VCMZ) through a second-order response whose gain rises a little
// towards 1 MHz, as the buffer's own loop does with its lead capacitor
(*type="instance"*) parameter real beta1 = 3.03631 from (0:inf);
(*type="instance"*) parameter real beta2 = 3.03631 from (0:inf);
(*type="instance"*) parameter real buffer_fn1 = 7.68756e+06 from (0:inf);
(*type="instance"*) parameter real buffer_fn2 = 7.68756e+06 from (0:inf);
(*type="instance"*) parameter real buffer_q1 = 1.85054 from (0:inf);
(*type="instance"*) parameter real buffer_q2 = 1.85054 from (0:inf);

// Z NODES
(*type="instance"*) parameter real c1 = 3.89436e-12 from (0:inf);
(*type="instance"*) parameter real c2 = 4.3358e-12 from (0:inf);
(*type="instance"*) parameter real rs = 2843.66 from (0:inf);
(*type="instance"*) parameter real cz1 = 2.04949e-13 from [0:inf);       // VDIBA1, R_M, return, hold and wire
(*type="instance"*) parameter real cz1_ext = 2.7719e-14 from [0:inf);    // fifth R_M unit, code 24 up
(*type="instance"*) parameter real cz2 = 5.93393e-14 from [0:inf);

// R_M
(*type="instance"*) parameter real k_rm = 3.32399e-05 from (0:inf);      // G_M = k_rm (V_C - v_on)
(*type="instance"*) parameter real v_on = 1.4988;
(*type="instance"*) parameter real rm_ext = 1.25 from (0:inf);           // G_M ratio with the fifth unit

// AMPLITUDE LOOP
(*type="instance"*) parameter real det_gain = 0.85237 from (0:inf);      // (det - rep) over the peak of VO1
(*type="instance"*) parameter real det_error = 0.00348872;               // amplitude error of the detector
(*type="instance"*) parameter real det_droop = 13711.4 from [0:inf);     // hold droop, V/s
(*type="instance"*) parameter real det_attack = 10e-9 from (0:inf);
(*type="instance"*) parameter real kp = 0.3585;
(*type="instance"*) parameter real ki = 20310.6;
(*type="instance"*) parameter real f_vc = 483196 from (0:inf);           // ripple pole of the integrator
(*type="instance"*) parameter real vc_preset = 2.50767;                  // V_C preset at code 16

// PINS
(*type="instance"*) parameter real logic_width = 0.05 from (0:inf);
(*type="instance"*) parameter real fout_width = 5e-3 from (0:inf);
(*type="instance"*) parameter real g_hold = 1e-3 from (0:inf);

// Behavioural nodes carry their equations as currents on this conductance.
localparam real unit = 1e-6;
localparam real hold_time = 10e-9;

analog function real lerp;
    input low, high, weight;
    real low, high, weight;
    lerp = low + weight*(high - low);
endfunction

analog function real positive;
    input x, width;
    real x, width;
    positive = 0.5*(x + sqrt(x*x + width*width));
endfunction

real run, b4, b3, b2, b1, b0, ext;
real p00, p01, p02, p03, p04, p05, p06, p07, p08, p09, p10, p11, p12, p13, p14, p15;
real q0, q1, q2, q3, q4, q5, q6, q7, r0, r1, r2, r3, s0, s1, bank;
real vo1d, vo2d, g_m, k_eff, amplitude, error, vc_hold;
real wn1, wn2;

analog begin
    // PIN READING
    run = 0.5*(1 + tanh((V(en) - vdd/2)/logic_width));
    b4 = 0.5*(1 + tanh((V(t4) - vdd/2)/logic_width));
    b3 = 0.5*(1 + tanh((V(t3) - vdd/2)/logic_width));
    b2 = 0.5*(1 + tanh((V(t2) - vdd/2)/logic_width));
    b1 = 0.5*(1 + tanh((V(t1) - vdd/2)/logic_width));
    b0 = 0.5*(1 + tanh((V(t0) - vdd/2)/logic_width));
    ext = b4*b3;

    // BANK OVER THE CODE
    // Exact at every code, and smooth between codes.
    p00 = lerp(bank_00, bank_01, b0);
    p01 = lerp(bank_02, bank_03, b0);
    p02 = lerp(bank_04, bank_05, b0);
    p03 = lerp(bank_06, bank_07, b0);
    p04 = lerp(bank_08, bank_09, b0);
    p05 = lerp(bank_10, bank_11, b0);
    p06 = lerp(bank_12, bank_13, b0);
    p07 = lerp(bank_14, bank_15, b0);
    p08 = lerp(bank_16, bank_17, b0);
    p09 = lerp(bank_18, bank_19, b0);
    p10 = lerp(bank_20, bank_21, b0);
    p11 = lerp(bank_22, bank_23, b0);
    p12 = lerp(bank_24, bank_25, b0);
    p13 = lerp(bank_26, bank_27, b0);
    p14 = lerp(bank_28, bank_29, b0);
    p15 = lerp(bank_30, bank_31, b0);
    q0 = lerp(p00, p01, b1);
    q1 = lerp(p02, p03, b1);
    q2 = lerp(p04, p05, b1);
    q3 = lerp(p06, p07, b1);
    q4 = lerp(p08, p09, b1);
    q5 = lerp(p10, p11, b1);
    q6 = lerp(p12, p13, b1);
    q7 = lerp(p14, p15, b1);
    r0 = lerp(q0, q1, b2);
    r1 = lerp(q2, q3, b2);
    r2 = lerp(q4, q5, b2);
    r3 = lerp(q6, q7, b2);
    s0 = lerp(r0, r1, b3);
    s1 = lerp(r2, r3, b3);
    bank = lerp(s0, s1, b4);

    // TRANSCONDUCTORS
    // i_z = gm (v_p - v_n) after a first-order lag. VDIBA1 sees VO1 - VO2, VDIBA2 sees
    // VCM - VO2.
    vo1d = V(w2);
    vo2d = V(w1);
    I(lag1) <+ unit*(tau_gm1*ddt(V(lag1)) + V(lag1) - (vo1d - vo2d));
    I(lag2) <+ unit*(tau_gm2*ddt(V(lag2)) + V(lag2) + vo2d);

    // R_M
    k_eff = k_rm*(1 + (rm_ext - 1)*ext);
    g_m = k_eff*positive(V(vc) - v_on, 0.01);

    // Z1
    I(z1) <+ (c1 + cz1 + cz1_ext*ext)*ddt(V(z1));
    I(z1) <+ (g_m + 1/rz1)*(V(z1) - vcmz);
    I(z1) <+ -gm1*bank*V(lag1);
    I(z1) <+ (1 - run)*g_hold*(V(z1) - vzpre);

    // Z2, AND C2 BEHIND R_S
    I(z2) <+ cz2*ddt(V(z2)) + (V(z2) - vcmz)/rz2;
    I(z2, zs) <+ V(z2, zs)/rs;
    I(zs) <+ c2*ddt(V(zs));
    I(z2) <+ -gm2*bank*V(lag2);
    I(z2) <+ (1 - run)*g_hold*(V(z2) - vcmz);

    // BUFFERS
    // The slope nodes hold dw/dt divided by the natural frequency.
    wn1 = `M_TWO_PI*buffer_fn1;
    wn2 = `M_TWO_PI*buffer_fn2;
    I(w1) <+ unit*(ddt(V(w1))/wn1 - V(dw1));
    I(dw1) <+ unit*(ddt(V(dw1))/wn1 + V(dw1)/buffer_q1 + V(w1) + beta1*(V(z1) - vcmz));
    I(w2) <+ unit*(ddt(V(w2))/wn2 - V(dw2));
    I(dw2) <+ unit*(ddt(V(dw2))/wn2 + V(dw2)/buffer_q2 + V(w2) + beta2*(V(z2) - vcmz));

    // DETECTOR
    // Full-wave peak of VO1 on two holds that droop between peaks. Both are pulled to
    // zero amplitude while EN is low.
    I(peak) <+ unit*(det_attack*ddt(V(peak)) - positive(vo1d - V(peak), 1e-3)
        + det_attack*det_droop + (1 - run)*V(peak));
    I(trough) <+ unit*(det_attack*ddt(V(trough)) - positive(-vo1d - V(trough), 1e-3)
        + det_attack*det_droop + (1 - run)*V(trough));
    amplitude = 0.5*(V(peak) + V(trough));
    error = run*det_gain*(amplitude - amp_set + det_error);

    // INTEGRATOR
    // While EN is low V_C is held at the preset, which follows the code as beta gm1 does.
    vc_hold = v_on + k_rm*(vc_preset - v_on)*bank/k_eff;
    I(integral) <+ unit*(ddt(V(integral)) - ki*error
        + (1 - run)*(V(integral) - vc_hold)/hold_time);
    I(vc) <+ unit*(ddt(V(vc))/(`M_TWO_PI*f_vc) + V(vc) - V(integral) - kp*error);

    // OUTPUTS
    V(vo1) <+ vcm + vo1d;
    V(vo2) <+ vcm + vo2d;
    V(fout) <+ 0.5*vddd*(1 + tanh(vo1d/fout_width));
end

endmodule
