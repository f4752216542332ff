// ----------------------------------------------------------------------------
// logic_bench.sv    Self-checking bench of gain_ctrl and the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

    // ========================================================================
    // Model and decoder
    // ========================================================================

    real        rf_in  = 1.0e-3;
    real        rf_out;
    real        vdd    = 1.8;
    real        vss    = 0.0;
    real        iref   = 20.0e-6;
    logic       enable = 1'b0;
    logic [2:0] gain   = 3'b000;

    step_pa_model dut (
        .rf_in   (rf_in),
        .rf_out  (rf_out),
        .vdd     (vdd),
        .vdd_drv (vdd),
        .vdd_pa  (vdd),
        .vss     (vss),
        .iref    (iref),
        .enable  (enable),
        .gain    (gain)
    );

    // Every wake-up is judged this long after the enable edge
    localparam real SETTLE_NS = 2000.0;

    // ========================================================================
    // Failure count
    // ========================================================================

    int failures = 0;
    int checks   = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // ========================================================================
    // Expected modes
    // ========================================================================

    function automatic int mode_of(input logic [2:0] code);
        case (code)
            3'b001:  return 1;
            3'b010:  return 2;
            3'b011:  return 3;
            3'b100:  return 3;
            3'b101:  return 4;
            3'b110:  return 5;
            3'b111:  return 6;
            default: return 0;
        endcase
    endfunction

    function automatic int units_of(input logic [2:0] segments);
        return (segments[0] === 1'b1 ? 1 : 0)
             + (segments[1] === 1'b1 ? 2 : 0)
             + (segments[2] === 1'b1 ? 3 : 0);
    endfunction

    function automatic int segments_of(input logic [2:0] segments);
        return (segments[0] === 1'b1 ? 1 : 0)
             + (segments[1] === 1'b1 ? 1 : 0)
             + (segments[2] === 1'b1 ? 1 : 0);
    endfunction

    function automatic real gain_db();
        return rf_out > 0.0 ? 20.0 * $log10(rf_out / rf_in) : -200.0;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ========================================================================
    // Decoder outputs
    // ========================================================================

    task automatic check_decoder(input string where);
        logic [2:0] segments;
        int         units;

        checks++;
        segments = enable ? gain : 3'b000;
        units    = enable ? mode_of(gain) : 0;

        if (dut.ctl.en !== enable)
            fail($sformatf("%s: en is %b with the enable at %b", where, dut.ctl.en, enable));
        if (dut.ctl.en_b !== ~enable)
            fail($sformatf("%s: en_b is %b with the enable at %b", where, dut.ctl.en_b, enable));
        if (dut.ctl.seg_on !== segments)
            fail($sformatf("%s: seg_on is %b, expected %b", where, dut.ctl.seg_on, segments));
        if (units_of(dut.ctl.seg_on) != units)
            fail($sformatf("%s: seg_on gives %0d units, expected %0d", where,
                           units_of(dut.ctl.seg_on), units));
        if (dut.units != units)
            fail($sformatf("%s: the model has %0d units on, expected %0d", where, dut.units, units));
    endtask

    // ========================================================================
    // Model while asleep
    // ========================================================================

    task automatic check_asleep(input string where);
        checks++;
        if (rf_out != 0.0)
            fail($sformatf("%s: rf_out is %g V while asleep", where, rf_out));
        if (dut.s21_small_db != -200.0)
            fail($sformatf("%s: s21_small_db is %g dB while asleep", where, dut.s21_small_db));
        if (dut.idd != dut.I_STANDBY)
            fail($sformatf("%s: idd is %g A while asleep, standby is %g A", where,
                           dut.idd, dut.I_STANDBY));
        if (dut.i_vdd_drv != 0.0 || dut.i_vdd_pa != 0.0)
            fail($sformatf("%s: driver or power stage draws %g A, %g A while asleep", where,
                           dut.i_vdd_drv, dut.i_vdd_pa));
    endtask

    // ========================================================================
    // Model while awake
    // ========================================================================

    real settled_db [8];

    // Code 000 passes only the switched-off array's feedthrough, while the
    // power stage stays biased
    task automatic check_awake(input string where);
        checks++;
        if (gain == 3'b000 && !(dut.i_vdd_pa > 0.0))
            fail($sformatf("%s: the power stage draws no current at code 000", where));
        if (magnitude(gain_db() - settled_db[gain]) > 0.01)
            fail($sformatf("%s: gain is %0.3f dB, %0.3f dB when settled", where,
                           gain_db(), settled_db[gain]));
    endtask

    // ========================================================================
    // Quiescent currents
    // ========================================================================

    // With no carrier, each supply's current must lie within 5 % of the
    // fitted idle current of the code: I_BIAS and I_SEG for each segment
    // on (vdd), the mode's I_DRV (vdd_drv) and I_PS_Q (vdd_pa).
    localparam real CURRENT_TOLERANCE = 0.05;

    function automatic real driver_idle(input int mode);
        case (mode)
            1:       return dut.I_DRV_M1;
            2:       return dut.I_DRV_M2;
            3:       return dut.I_DRV_M3;
            4:       return dut.I_DRV_M4;
            5:       return dut.I_DRV_M5;
            6:       return dut.I_DRV_M6;
            default: return dut.I_DRV_M0;
        endcase
    endfunction

    task automatic check_current(input string where, input string supply, input real found,
                                 input real expected);
        if (!(magnitude(found - expected) <= CURRENT_TOLERANCE * magnitude(expected)))
            fail($sformatf("%s: %s draws %g A, fitted %g A", where, supply, found, expected));
    endtask

    task automatic check_quiescent(input string where);
        real carrier;

        checks++;
        carrier = rf_in;
        rf_in = 0.0;
        #1;
        check_current(where, "vdd", dut.i_vdd, dut.I_BIAS + dut.I_SEG * segments_of(gain));
        check_current(where, "vdd_drv", dut.i_vdd_drv, driver_idle(mode_of(gain)));
        check_current(where, "vdd_pa", dut.i_vdd_pa, dut.I_PS_Q);
        rf_in = carrier;
        #1;
    endtask

    // ========================================================================
    // Bias outputs during a code change
    // ========================================================================

    logic  changing = 1'b0;
    string change;

    always @(dut.ctl.en or dut.ctl.en_b)
        if (changing)
            fail($sformatf("%s: en moved to %b and en_b to %b", change, dut.ctl.en, dut.ctl.en_b));

    // ========================================================================
    // Skewed code change
    // ========================================================================

    // Six orders of bits 0, 1 and 2
    function automatic int order_bit(input int order, input int position);
        case (order)
            0:       return position;
            1:       return position == 0 ? 0 : 3 - position;
            2:       return position == 0 ? 1 : (position == 1 ? 0 : 2);
            3:       return position == 0 ? 1 : (position == 1 ? 2 : 0);
            4:       return position == 0 ? 2 : (position == 1 ? 0 : 1);
            default: return 2 - position;
        endcase
    endfunction

    int changes = 0;

    // The changing bits flip one at a time, 1 ns apart
    task automatic skewed_change(input logic [2:0] from, input logic [2:0] to, input int order);
        string flips;

        flips = "";
        for (int position = 0; position < 3; position++)
            if (from[order_bit(order, position)] != to[order_bit(order, position)])
                flips = {flips, $sformatf("%0d", order_bit(order, position))};

        gain = from;
        #20;
        check_decoder($sformatf("code %03b before a change", from));

        change   = $sformatf("change %03b to %03b, bits in order %s", from, to, flips);
        changing = 1'b1;
        for (int position = 0; position < 3; position++) begin
            int index;
            index = order_bit(order, position);
            if (from[index] != to[index]) begin
                gain[index] = to[index];
                #1;
            end
        end
        #5;
        changing = 1'b0;
        changes++;

        check_decoder(change);
        check_awake(change);
    endtask

    // Each distinct order of the changing bits, which is every order of 011 to 100
    task automatic every_order(input logic [2:0] from, input logic [2:0] to);
        bit seen [64];
        int key;

        for (int index = 0; index < 64; index++)
            seen[index] = 1'b0;

        for (int order = 0; order < 6; order++) begin
            key = 0;
            for (int position = 0; position < 3; position++)
                if (from[order_bit(order, position)] != to[order_bit(order, position)])
                    key = key * 4 + order_bit(order, position) + 1;
            if (!seen[key]) begin
                seen[key] = 1'b1;
                skewed_change(from, to, order);
            end
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================

    initial begin
        // Asleep from power-up
        #10;
        check_decoder("power-up with the enable low");
        check_asleep("power-up with the enable low");

        // Mode and settled gain of each code
        enable = 1'b1;
        for (int code = 0; code < 8; code++) begin
            gain = code;
            #SETTLE_NS;
            check_decoder($sformatf("code %03b", gain));
            settled_db[code] = gain_db();
            if (magnitude(dut.s21_small_db - settled_db[code]) > 0.05)
                fail($sformatf("code %03b: s21_small_db is %0.3f dB, rf_out over rf_in gives %0.3f dB",
                               gain, dut.s21_small_db, settled_db[code]));
            check_awake($sformatf("code %03b", gain));
            check_quiescent($sformatf("code %03b", gain));
        end

        // Gain rises strictly with the mode, from the feedthrough of code 000
        for (int low = 0; low < 8; low++)
            for (int high = 0; high < 8; high++)
                if (mode_of(low) < mode_of(high) && !(settled_db[high] > settled_db[low]))
                    fail($sformatf("code %03b (mode %0d) gives %0.3f dB, not above %0.3f dB of code %03b (mode %0d)",
                                   high[2:0], mode_of(high), settled_db[high],
                                   settled_db[low], low[2:0], mode_of(low)));

        // Every ordered code change
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to)
                    every_order(from, to);
        if (changes != 120)
            fail($sformatf("%0d skewed code changes applied, 120 expected", changes));

        // Enable edges with every code
        for (int code = 0; code < 8; code++) begin
            gain = code;
            #10;
            enable = 1'b0;
            #1;
            check_decoder($sformatf("enable fall at code %03b", gain));
            check_asleep($sformatf("enable fall at code %03b", gain));

            for (int other = 0; other < 8; other++) begin
                gain = other;
                #10;
                check_decoder($sformatf("code %03b while asleep", gain));
                check_asleep($sformatf("code %03b while asleep", gain));
            end

            gain = code;
            #10;
            enable = 1'b1;
            #1;
            check_decoder($sformatf("enable rise at code %03b", gain));
            #SETTLE_NS;
            check_decoder($sformatf("code %03b after waking", gain));
            check_awake($sformatf("code %03b after waking", gain));
            check_quiescent($sformatf("code %03b after waking", gain));
        end

        $display("%0d check points, %0d skewed code changes", checks, changes);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that stops early must print no count
    initial begin
        #1000000;
        $display("FAIL: the bench did not reach its end");
        $fatal(1);
    end

endmodule
