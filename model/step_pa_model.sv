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
    int segments;
    always @* units = (seg_on[0] === 1'b1 ? 1 : 0)
                      + (seg_on[1] === 1'b1 ? 2 : 0)
                      + (seg_on[2] === 1'b1 ? 3 : 0);
    always @* segments = $countones(seg_on);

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

    initial
        if (PS_POINTS != 15)
            $fatal(1, "step_pa_model: %0d power stage points, the model reads 15", PS_POINTS);

    // Rapp curve: linear gain g below the knee, output limited to vsat
    function automatic real rapp(input real x, input real g, input real vsat, input real p);
        real linear;
        linear = g * (x < 0.0 ? -x : x);
        linear = linear / ((1.0 + (linear / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p)));
        return x < 0.0 ? -linear : linear;
    endfunction

    // Power stage table, point 0 being the small-signal gain at zero drive
    function automatic real table_drive(input int point);
        case (point)
            1:       return PS_DRIVE_1;
            2:       return PS_DRIVE_2;
            3:       return PS_DRIVE_3;
            4:       return PS_DRIVE_4;
            5:       return PS_DRIVE_5;
            6:       return PS_DRIVE_6;
            7:       return PS_DRIVE_7;
            8:       return PS_DRIVE_8;
            9:       return PS_DRIVE_9;
            10:      return PS_DRIVE_10;
            11:      return PS_DRIVE_11;
            12:      return PS_DRIVE_12;
            13:      return PS_DRIVE_13;
            14:      return PS_DRIVE_14;
            15:      return PS_DRIVE_15;
            default: return 0.0;
        endcase
    endfunction

    function automatic real table_gain(input int point);
        case (point)
            1:       return PS_GAIN_1;
            2:       return PS_GAIN_2;
            3:       return PS_GAIN_3;
            4:       return PS_GAIN_4;
            5:       return PS_GAIN_5;
            6:       return PS_GAIN_6;
            7:       return PS_GAIN_7;
            8:       return PS_GAIN_8;
            9:       return PS_GAIN_9;
            10:      return PS_GAIN_10;
            11:      return PS_GAIN_11;
            12:      return PS_GAIN_12;
            13:      return PS_GAIN_13;
            14:      return PS_GAIN_14;
            15:      return PS_GAIN_15;
            default: return G_PS;
        endcase
    endfunction

    // Gain at a gate amplitude, linear between points. Beyond the last point
    // the gain is held, so no saturation is assumed past the swept drive.
    function automatic real power_gain(input real drive);
        real low, high;
        for (int point = 1; point <= PS_POINTS; point++)
            if (drive < table_drive(point)) begin
                low  = table_drive(point - 1);
                high = table_drive(point);
                return table_gain(point - 1)
                       + (table_gain(point) - table_gain(point - 1)) * (drive - low) / (high - low);
            end
        return table_gain(PS_POINTS);
    endfunction

    // Gain from the incident wave to the power stage gate, and the driver's
    // quiescent current, of each mode. Code 000 keeps the feedthrough of the
    // switched-off array.
    function automatic real mode_gain(input int count);
        case (count)
            1:       return G_DRV_M1;
            2:       return G_DRV_M2;
            3:       return G_DRV_M3;
            4:       return G_DRV_M4;
            5:       return G_DRV_M5;
            6:       return G_DRV_M6;
            default: return G_DRV_M0;
        endcase
    endfunction

    function automatic real mode_current(input int count);
        case (count)
            1:       return I_DRV_M1;
            2:       return I_DRV_M2;
            3:       return I_DRV_M3;
            4:       return I_DRV_M4;
            5:       return I_DRV_M5;
            6:       return I_DRV_M6;
            default: return I_DRV_M0;
        endcase
    endfunction

    // Driver with its input and interstage networks, then power stage with
    // its output network
    real g_drv, v_gate;
    always @* begin
        g_drv = mode_gain(units);
        if (awake) begin
            v_gate = rapp(rf_in, g_drv * env_drv, VSAT_DRV, P_DRV);
            rf_out = v_gate * power_gain(v_gate < 0.0 ? -v_gate : v_gate) * env_ps;
        end else begin
            v_gate = 0.0;
            rf_out = 0.0;
        end
    end

    real s21_small_db;
    always @* s21_small_db = awake
                             ? 20.0 * $log10(g_drv * env_drv * G_PS * env_ps + 1e-10)
                             : -200.0;

    // ========================================================================
    // Supply currents
    // ========================================================================

    // The class-AB stage draws more as its output grows, fitted as a
    // polynomial in the output amplitude and held beyond the swept output.
    real i_vdd, i_vdd_drv, i_vdd_pa, idd, swing;
    always @* begin
        swing = rf_out < 0.0 ? -rf_out : rf_out;
        swing = swing > OUT_PS_MAX ? OUT_PS_MAX : swing;
        if (awake) begin
            i_vdd     = I_BIAS + I_SEG * segments;
            i_vdd_drv = mode_current(units) * env_drv;
            i_vdd_pa  = K_PS0 * env_ps + K_PS1 * swing + K_PS2 * swing * swing;
        end else begin
            i_vdd     = I_STANDBY;
            i_vdd_drv = 0.0;
            i_vdd_pa  = 0.0;
        end
        idd = i_vdd + i_vdd_drv + i_vdd_pa;
    end

endmodule
