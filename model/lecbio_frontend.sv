// lecbio front end model

`timescale 1ps / 1ps

// Every parameter comes from the fit of block simulations at one corner (scripts/model_fit.tcl)
// and defaults to NaN, so a parameter left unset makes OUT NaN. The model integrates at the
// fixed step DT. It leaves out noise, mismatch, the input feedthrough of C_f and of C_in2
// (zeros far above the band), the preamp's slew limit, common-mode and supply rejection, and a
// supply or temperature dependence other than the corner's own fit. It takes the gain code as
// static: a change of code takes effect at the next step, without the charge that the switched
// feedback units carry over. While RESTORE is high it holds both preamp input nodes on NP's rest
// level and stage 2 at rest; when RESTORE falls it releases the preamp after RELEASE_1 and stage 2
// a further RELEASE_2 later, with no charge injection, after which NM drifts back to its own rest
// level through its pair. SAT compares the preamp output and OUT with the comparators' fitted
// thresholds, with no delay.
module lecbio_frontend #(
    // integration step, s
    parameter real DT = 10.0e-6,

    // preamp input nodes: capacitance, coupling to each other and rest level
    parameter real C_IN = 0.0 / 0.0,
    parameter real C_F = 0.0 / 0.0,
    parameter real C_SN = 0.0 / 0.0,
    parameter real C_SP = 0.0 / 0.0,
    parameter real KAPPA = 0.0 / 0.0,
    parameter real V_NM0 = 0.0 / 0.0,
    parameter real V_NP0 = 0.0 / 0.0,

    // pseudo-resistor pairs, from node x to node y, voltages from rest:
    // I = I_S (exp(x / V_E) - exp(y / V_E)) / (1 + exp(y / V_E)) exp(K_R |x - y|) S(x - y),
    // S(d) = 1 + (2 V_E G / I_S - 1) / cosh(d / V_E),
    // with I_S and G scaled by VCTRL. G is the pair's conductance at rest, which S gives it near
    // rest and lets fade into the large-signal law within a few V_E. S is flat at rest, so that a
    // small signal sees G and not a share that grows with its amplitude. The feedback pairs are
    // bootstrapped from their output end (y is the output), and the pair of the non-inverting
    // node returns to VREF (y = 0).
    parameter real I_SN = 0.0 / 0.0,
    parameter real V_EN = 0.0 / 0.0,
    parameter real K_RN = 0.0 / 0.0,
    parameter real G_N = 0.0 / 0.0,
    parameter real I_SP = 0.0 / 0.0,
    parameter real V_EP = 0.0 / 0.0,
    parameter real K_RP = 0.0 / 0.0,
    parameter real G_P = 0.0 / 0.0,

    // tuning law of each pair, a differential pair's share of its tail:
    // 1 + K / (1 + exp(-(VCTRL - TUNE_MID) / TUNE_WIDTH))
    parameter real TUNE_KN = 0.0 / 0.0,
    parameter real TUNE_KP = 0.0 / 0.0,
    parameter real TUNE_MID = 0.0 / 0.0,
    parameter real TUNE_WIDTH = 0.0 / 0.0,

    // preamp amplifier per mode, with the output conductance and capacitance of the core
    // with its loop closed
    parameter real GM_LOW = 0.0 / 0.0,
    parameter real GM_HIGH = 0.0 / 0.0,
    parameter real G_TOTAL_LOW = 0.0 / 0.0,
    parameter real G_TOTAL_HIGH = 0.0 / 0.0,
    parameter real C_CORE_LOW = 0.0 / 0.0,
    parameter real C_CORE_HIGH = 0.0 / 0.0,
    parameter real V_PRE0 = 0.0 / 0.0,
    parameter real V_PRE_MIN = 0.0 / 0.0,
    parameter real V_PRE_MAX = 0.0 / 0.0,

    // second stage at each gain code GAIN1 GAIN0: gain, closed-loop pole, input and summing-node
    // capacitance, the load of C_Lx and stage 2 on the preamp, the feedback pair and its tuning
    // range, and the rest levels
    parameter real GAIN2_00 = 0.0 / 0.0,
    parameter real GAIN2_01 = 0.0 / 0.0,
    parameter real GAIN2_10 = 0.0 / 0.0,
    parameter real GAIN2_11 = 0.0 / 0.0,
    parameter real F_H2_00 = 0.0 / 0.0,
    parameter real F_H2_01 = 0.0 / 0.0,
    parameter real F_H2_10 = 0.0 / 0.0,
    parameter real F_H2_11 = 0.0 / 0.0,
    parameter real C_IN2_00 = 0.0 / 0.0,
    parameter real C_IN2_01 = 0.0 / 0.0,
    parameter real C_IN2_10 = 0.0 / 0.0,
    parameter real C_IN2_11 = 0.0 / 0.0,
    parameter real C_S2_00 = 0.0 / 0.0,
    parameter real C_S2_01 = 0.0 / 0.0,
    parameter real C_S2_10 = 0.0 / 0.0,
    parameter real C_S2_11 = 0.0 / 0.0,
    parameter real C_LOAD_00 = 0.0 / 0.0,
    parameter real C_LOAD_01 = 0.0 / 0.0,
    parameter real C_LOAD_10 = 0.0 / 0.0,
    parameter real C_LOAD_11 = 0.0 / 0.0,
    parameter real I_S2_00 = 0.0 / 0.0,
    parameter real I_S2_01 = 0.0 / 0.0,
    parameter real I_S2_10 = 0.0 / 0.0,
    parameter real I_S2_11 = 0.0 / 0.0,
    parameter real V_E2_00 = 0.0 / 0.0,
    parameter real V_E2_01 = 0.0 / 0.0,
    parameter real V_E2_10 = 0.0 / 0.0,
    parameter real V_E2_11 = 0.0 / 0.0,
    parameter real K_R2_00 = 0.0 / 0.0,
    parameter real K_R2_01 = 0.0 / 0.0,
    parameter real K_R2_10 = 0.0 / 0.0,
    parameter real K_R2_11 = 0.0 / 0.0,
    parameter real G_2_00 = 0.0 / 0.0,
    parameter real G_2_01 = 0.0 / 0.0,
    parameter real G_2_10 = 0.0 / 0.0,
    parameter real G_2_11 = 0.0 / 0.0,
    parameter real TUNE_K2_00 = 0.0 / 0.0,
    parameter real TUNE_K2_01 = 0.0 / 0.0,
    parameter real TUNE_K2_10 = 0.0 / 0.0,
    parameter real TUNE_K2_11 = 0.0 / 0.0,
    parameter real V_INV0_00 = 0.0 / 0.0,
    parameter real V_INV0_01 = 0.0 / 0.0,
    parameter real V_INV0_10 = 0.0 / 0.0,
    parameter real V_INV0_11 = 0.0 / 0.0,
    parameter real V_OUT0_00 = 0.0 / 0.0,
    parameter real V_OUT0_01 = 0.0 / 0.0,
    parameter real V_OUT0_10 = 0.0 / 0.0,
    parameter real V_OUT0_11 = 0.0 / 0.0,
    parameter real V_OUT_MIN = 0.0 / 0.0,
    parameter real V_OUT_MAX = 0.0 / 0.0,

    // restore: release delays of the preamp after RESTORE falls and of stage 2 after the preamp, s
    parameter real RELEASE_1 = 0.0 / 0.0,
    parameter real RELEASE_2 = 0.0 / 0.0,

    // SAT thresholds: the preamp output's window about its rest level, and OUT's levels near the rails
    parameter real SAT_PRE_ABOVE = 0.0 / 0.0,
    parameter real SAT_PRE_BELOW = 0.0 / 0.0,
    parameter real SAT_OUT_LOW = 0.0 / 0.0,
    parameter real SAT_OUT_HIGH = 0.0 / 0.0
) (
    input  real  inp,
    input  real  inn,
    input  logic mode,
    input  real  vctrl,
    input  logic gain1,
    input  logic gain0,
    input  logic restore,
    output real  out,
    output logic sat
);

    localparam real PI = 3.14159265358979;
    localparam real NOT_A_NUMBER = 0.0 / 0.0;
    localparam longint STEP_PS = longint'(DT * 1.0e12);
    localparam real BETA_N = C_F / (C_SN * (1.0 - KAPPA * KAPPA));

    // node charges, referred to the rest state
    real q_n, q_p, q_2;

    // node voltages
    real v_nm, v_np, v_pre, v_inv, v_out;

    // second stage at the present gain code
    real gain2, f_h2, c_in2, c_f2, c_s2, c_load, i_s2, v_e2, k_r2, g_2, tune_k2, v_inv0, v_out0;

    real gm, c_total, g_total, tau_pre, target_pre;
    real own_n, own_p, v_nm_open, v_np_open, target_out, tau_out;
    real tune_n, tune_p, tune_2, i_n, g_n, i_p, g_p, i_2, g_2_slope;
    real c_eff_n, c_eff_2;
    logic pre_clipped, out_clipped;

    // restore phases: time since RESTORE fell, and whether each stage is still held
    real since_release;
    logic hold_pre, hold_stage2;

    // one of four values by gain code, NaN for a code that is not 0 or 1
    function automatic real by_code(input real at_00, input real at_01, input real at_10, input real at_11);
        case ({gain1, gain0})
            2'b00: return at_00;
            2'b01: return at_01;
            2'b10: return at_10;
            2'b11: return at_11;
            default: return NOT_A_NUMBER;
        endcase
    endfunction

    // pick the second stage of the present code
    task automatic select_code;
        gain2 = by_code(GAIN2_00, GAIN2_01, GAIN2_10, GAIN2_11);
        f_h2 = by_code(F_H2_00, F_H2_01, F_H2_10, F_H2_11);
        c_in2 = by_code(C_IN2_00, C_IN2_01, C_IN2_10, C_IN2_11);
        c_f2 = c_in2 / (gain2 < 0.0 ? -gain2 : gain2);
        c_s2 = by_code(C_S2_00, C_S2_01, C_S2_10, C_S2_11);
        c_load = by_code(C_LOAD_00, C_LOAD_01, C_LOAD_10, C_LOAD_11);
        i_s2 = by_code(I_S2_00, I_S2_01, I_S2_10, I_S2_11);
        v_e2 = by_code(V_E2_00, V_E2_01, V_E2_10, V_E2_11);
        k_r2 = by_code(K_R2_00, K_R2_01, K_R2_10, K_R2_11);
        g_2 = by_code(G_2_00, G_2_01, G_2_10, G_2_11);
        tune_k2 = by_code(TUNE_K2_00, TUNE_K2_01, TUNE_K2_10, TUNE_K2_11);
        v_inv0 = by_code(V_INV0_00, V_INV0_01, V_INV0_10, V_INV0_11);
        v_out0 = by_code(V_OUT0_00, V_OUT0_01, V_OUT0_10, V_OUT0_11);
    endtask

    function automatic real magnitude(input real v);
        return v < 0.0 ? -v : v;
    endfunction

    // share of the conductance at rest in the pair law, S(x - y)
    function automatic real rest_share(input real i_s, input real v_e, input real g, input real x,
                                       input real y);
        return 1.0 + (2.0 * v_e * g / i_s - 1.0) / $cosh((x - y) / v_e);
    endfunction

    // size of the slope of S
    function automatic real rest_share_slope(input real i_s, input real v_e, input real g, input real x,
                                             input real y);
        return magnitude(2.0 * v_e * g / i_s - 1.0) * magnitude($tanh((x - y) / v_e))
               / (v_e * $cosh((x - y) / v_e));
    endfunction

    // pseudo-resistor pair
    function automatic real pair_current(input real i_s, input real v_e, input real k_r, input real g,
                                         input real x, input real y);
        return i_s * ($exp(x / v_e) - $exp(y / v_e)) / (1.0 + $exp(y / v_e))
               * $exp(k_r * magnitude(x - y)) * rest_share(i_s, v_e, g, x, y);
    endfunction

    // slope against the node's own charge, both ends taken as moving apart
    // The slope of S enters by its size, so that the bound stays positive on either side of rest.
    function automatic real pair_slope(input real i_s, input real v_e, input real k_r, input real g,
                                       input real x, input real y);
        real ey, law, law_slope, share;
        ey = $exp(y / v_e);
        law = i_s * ($exp(x / v_e) - ey) / (1.0 + ey) * $exp(k_r * magnitude(x - y));
        law_slope = (i_s * $exp(x / v_e) / (v_e * (1.0 + ey))
                     + i_s * ey * (1.0 + $exp(x / v_e)) / (v_e * (1.0 + ey) * (1.0 + ey)))
                    * $exp(k_r * magnitude(x - y)) + magnitude(k_r) * magnitude(law);
        share = rest_share(i_s, v_e, g, x, y);
        return law_slope * magnitude(share) + magnitude(law) * rest_share_slope(i_s, v_e, g, x, y);
    endfunction

    // tuning law of the gate bias, a differential pair's share of its tail
    function automatic real tuning(input real v, input real range_k);
        return 1.0 + range_k / (1.0 + $exp(-(v - TUNE_MID) / TUNE_WIDTH));
    endfunction

    function automatic real clamp(input real v, input real low, input real high);
        return v < low ? low : (v > high ? high : v);
    endfunction

    // node voltages from the charges, each input node also moved by a share KAPPA of the other
    // and both by the feedback through C_f
    task automatic update_nodes;
        own_n = (q_n + C_IN * inp) / C_SN;
        own_p = (q_p + C_IN * inn) / C_SP;
        v_nm_open = V_NM0 + (own_n + KAPPA * own_p) / (1.0 - KAPPA * KAPPA);
        v_np_open = V_NP0 + (own_p + KAPPA * own_n) / (1.0 - KAPPA * KAPPA);
        v_nm = v_nm_open + BETA_N * (v_pre - V_PRE0);
        v_np = v_np_open + KAPPA * BETA_N * (v_pre - V_PRE0);
        v_inv = v_inv0 + (q_2 + c_in2 * (v_pre - V_PRE0) + c_f2 * (v_out - v_out0)) / c_s2;
    endtask

    // start from the DC state for the inputs at time zero
    // The inputs are read 1 ps after time zero, once the testbench has set them.
    initial begin
        #1;
        select_code();
        q_n = -C_IN * inp;
        q_p = -C_IN * inn;
        q_2 = 0.0;
        v_pre = V_PRE0;
        v_out = v_out0;
        pre_clipped = 1'b0;
        out_clipped = 1'b0;
        since_release = RELEASE_1 + RELEASE_2;
        hold_pre = 1'b0;
        hold_stage2 = 1'b0;
        update_nodes();
        forever begin
            #(STEP_PS);
            advance();
        end
    end

    task automatic advance;
        // restore phases from RESTORE, the preamp released first
        if (restore)
            since_release = 0.0;
        else
            since_release = since_release + DT;
        hold_pre = restore || since_release < RELEASE_1;
        hold_stage2 = restore || since_release < RELEASE_1 + RELEASE_2;

        // preamp transconductance in the selected mode, stage 2 at the present code
        select_code();
        gm = mode ? GM_HIGH : GM_LOW;
        g_total = mode ? G_TOTAL_HIGH : G_TOTAL_LOW;
        c_total = (mode ? C_CORE_HIGH : C_CORE_LOW) + c_load;
        tau_pre = c_total / g_total;

        // preamp output, one pole towards the closed-loop target, then its limits
        update_nodes();
        target_pre = V_PRE0 + gm * (v_np_open - v_nm_open) / g_total;
        v_pre = target_pre + (v_pre - target_pre) * $exp(-DT / tau_pre);
        pre_clipped = v_pre < V_PRE_MIN || v_pre > V_PRE_MAX;
        v_pre = clamp(v_pre, V_PRE_MIN, V_PRE_MAX);

        // second stage, its closed-loop pole, then OUT's limits
        target_out = v_out0 + gain2 * (v_pre - V_PRE0 + q_2 / c_in2);
        tau_out = 1.0 / (2.0 * PI * f_h2);
        v_out = target_out + (v_out - target_out) * $exp(-DT / tau_out);
        out_clipped = v_out < V_OUT_MIN || v_out > V_OUT_MAX;
        v_out = clamp(v_out, V_OUT_MIN, V_OUT_MAX);
        update_nodes();

        // pseudo-resistor currents at the new node voltages
        tune_n = tuning(vctrl, TUNE_KN);
        tune_p = tuning(vctrl, TUNE_KP);
        tune_2 = tuning(vctrl, tune_k2);
        i_n = pair_current(I_SN * tune_n, V_EN, K_RN, G_N * tune_n, v_nm - V_NM0, v_pre - V_PRE0);
        g_n = pair_slope(I_SN * tune_n, V_EN, K_RN, G_N * tune_n, v_nm - V_NM0, v_pre - V_PRE0);
        i_p = pair_current(I_SP * tune_p, V_EP, K_RP, G_P * tune_p, v_np - V_NP0, 0.0);
        g_p = pair_slope(I_SP * tune_p, V_EP, K_RP, G_P * tune_p, v_np - V_NP0, 0.0);
        i_2 = pair_current(i_s2 * tune_2, v_e2, k_r2, g_2 * tune_2, v_inv - v_inv0, v_out - v_out0);
        g_2_slope = pair_slope(i_s2 * tune_2, v_e2, k_r2, g_2 * tune_2, v_inv - v_inv0, v_out - v_out0);

        // drain the node charges, linearised backward Euler
        // A node in a closed loop sees the feedback capacitor across its pair, a clipped one its
        // whole capacitance, and the step is damped by that local time constant so that the
        // exponential side of a pair stays stable at a long step.
        c_eff_n = pre_clipped ? C_SN : C_F;
        c_eff_2 = out_clipped ? c_s2 : c_f2;
        q_n = q_n - DT * i_n / (1.0 + DT * g_n / c_eff_n);
        q_p = q_p - DT * i_p / (1.0 + DT * g_p / C_SP);
        q_2 = q_2 - DT * i_2 / (1.0 + DT * g_2_slope / c_eff_2);

        // a held preamp has both input nodes on one level, as S1 and S2 tie them to VREF: NP on its
        // rest level and NM with it, so that the preamp is balanced with C_f discharged; stage 2
        // holds its summing node on its rest level with OUT there
        if (hold_pre) begin
            q_p = -C_IN * inn;
            q_n = (V_NP0 - V_NM0) * (1.0 - KAPPA * KAPPA) * C_SN - C_IN * inp;
            v_pre = V_PRE0;
        end
        if (hold_stage2) begin
            v_out = v_out0;
            q_2 = -c_in2 * (v_pre - V_PRE0);
        end
        update_nodes();
    endtask

    assign out = v_out;

    // saturation flag, the OR of the two windows
    assign sat = v_pre > V_PRE0 + SAT_PRE_ABOVE || v_pre < V_PRE0 - SAT_PRE_BELOW
                 || v_out < SAT_OUT_LOW || v_out > SAT_OUT_HIGH;

endmodule
