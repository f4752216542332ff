// ----------------------------------------------------------------------------
// step_pa_model.sv    Real-number model of the step PA
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// RF pins carry the carrier's envelope as a real peak voltage in a 50 ohm
// system: rf_in is the incident wave, rf_out the voltage across the load.
// One corner's parameters come from model/params/CORNER on the include path.
module step_pa_model #(
    `include "step_pa_model_params.svh"
) (
    input  real        rf_in,
    output real        rf_out,
    input  real        vdd,
    input  real        vdd_drv,
    input  real        vdd_pa,
    input  real        vss,
    input  real        iref,
    input  logic       enable,
    input  logic [2:0] gain
);

    // ========================================================================
    // Decoder
    // ========================================================================

    logic [2:0] seg_on;
    logic       en;
    logic       en_b;

    gain_ctrl ctl (
        .enable (enable),
        .gain   (gain),
        .seg_on (seg_on),
        .en     (en),
        .en_b   (en_b)
    );

    // Segments weigh 1, 2 and 3 units
    int units;
    always @* units = (seg_on[0] === 1'b1 ? 1 : 0)
                      + (seg_on[1] === 1'b1 ? 2 : 0)
                      + (seg_on[2] === 1'b1 ? 3 : 0);

    // ========================================================================
    // Operating conditions
    // ========================================================================

    real vdd_low, vdd_high;
    assign vdd_low  = 0.9 * VDD_FIT;
    assign vdd_high = 1.1 * VDD_FIT;

    logic supplied;
    always @* supplied = vdd - vss     >= vdd_low && vdd - vss     <= vdd_high
                        && vdd_drv - vss >= vdd_low && vdd_drv - vss <= vdd_high
                        && vdd_pa - vss  >= vdd_low && vdd_pa - vss  <= vdd_high
                        && iref >= 15e-6 && iref <= 25e-6;

    logic awake;
    always @* awake = en === 1'b1 && supplied;

    always @(posedge en)
        if (!supplied)
            $warning("step_pa_model: supplies or iref outside the fitted conditions, output off");

    // ========================================================================
    // Wake-up envelopes
    // ========================================================================

    // Each stage's current follows its fitted delay and time constant after
    // the enable edge, on a 1 ns step until it has settled to 1e-4.
    real env_drv = 0.0;
    real env_ps  = 0.0;
    real t_wake  = 0.0;

    function automatic real settle(input real since_ns, input real delay_ns, input real tau_ns);
        real share;
        share = since_ns <= delay_ns ? 0.0 : 1.0 - $exp(-(since_ns - delay_ns) / tau_ns);
        return share > 0.9999 ? 1.0 : share;
    endfunction

    always @(posedge awake or negedge awake) begin
        t_wake  = $realtime;
        env_drv = 0.0;
        env_ps  = 0.0;
    end

    always begin
        wait (awake && (env_drv < 1.0 || env_ps < 1.0));
        #1.0;
        if (awake) begin
            env_drv = settle($realtime - t_wake, T_DRV_NS, TAU_DRV_NS);
            env_ps  = settle($realtime - t_wake, T_PS_NS, TAU_PS_NS);
        end
    end

    // ========================================================================
    // Gain and compression
    // ========================================================================

    // Rapp curve: linear gain g below the knee, output limited to vsat
    function automatic real rapp(input real x, input real g, input real vsat, input real p);
        real linear;
        linear = g * (x < 0.0 ? -x : x);
        linear = linear / ((1.0 + (linear / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p)));
        return x < 0.0 ? -linear : linear;
    endfunction

    // Gain from the incident wave to the power stage gate, and the driver's
    // quiescent current, of each mode
    real g_drv, i_drv_q;
    always @*
        case (units)
            1:       begin g_drv = G_DRV_M1; i_drv_q = I_DRV_M1; end
            2:       begin g_drv = G_DRV_M2; i_drv_q = I_DRV_M2; end
            3:       begin g_drv = G_DRV_M3; i_drv_q = I_DRV_M3; end
            4:       begin g_drv = G_DRV_M4; i_drv_q = I_DRV_M4; end
            5:       begin g_drv = G_DRV_M5; i_drv_q = I_DRV_M5; end
            6:       begin g_drv = G_DRV_M6; i_drv_q = I_DRV_M6; end
            default: begin g_drv = 0.0;      i_drv_q = I_DRV_M0; end
        endcase

    // Driver with its interstage, then power stage with its output network
    real v_gate;
    always @* begin
        if (awake && units > 0) begin
            v_gate = rapp(rf_in, g_drv * env_drv, VSAT_DRV, P_DRV);
            rf_out = rapp(v_gate, G_PS * env_ps, VSAT_PS, P_PS);
        end else begin
            v_gate = 0.0;
            rf_out = 0.0;
        end
    end

    real s21_small_db;
    always @* s21_small_db = awake && units > 0
                             ? 20.0 * $log10(g_drv * env_drv * G_PS * env_ps + 1e-10)
                             : -200.0;

    // ========================================================================
    // Supply currents
    // ========================================================================

    // The class-AB stage draws more as its output grows, fitted as a
    // polynomial in the output amplitude.
    real i_vdd, i_vdd_drv, i_vdd_pa, idd, swing;
    always @* begin
        swing = rf_out < 0.0 ? -rf_out : rf_out;
        if (awake) begin
            i_vdd     = I_BIAS + I_SEG * ((seg_on[0] === 1'b1) + (seg_on[1] === 1'b1)
                                           + (seg_on[2] === 1'b1));
            i_vdd_drv = i_drv_q * env_drv;
            i_vdd_pa  = I_PS_Q * env_ps + K_PS1 * swing + K_PS2 * swing * swing;
        end else begin
            i_vdd     = I_STANDBY;
            i_vdd_drv = 0.0;
            i_vdd_pa  = 0.0;
        end
        idd = i_vdd + i_vdd_drv + i_vdd_pa;
    end

endmodule
