// ----------------------------------------------------------------------------
// model_sweep.sv    S21 of every code and the 1-dB point of the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_sweep;

    localparam real R0         = 50.0;
    localparam real SMALL_DBM  = -40.0;
    localparam real STEP_DB    = 0.01;
    localparam real LAST_DBM   = 10.0;

    real        rf_in  = 0.0;
    real        rf_out;
    real        supply;
    logic       enable = 1'b0;
    logic [2:0] gain   = 3'b111;

    step_pa_model dut (
        .rf_in   (rf_in),
        .rf_out  (rf_out),
        .vdd     (supply),
        .vdd_drv (supply),
        .vdd_pa  (supply),
        .vss     (0.0),
        .iref    (20e-6),
        .enable  (enable),
        .gain    (gain)
    );

    // Incident wave and output power in 50 ohm
    function automatic real wave(input real level_dbm);
        return $sqrt(2.0 * R0 * 1e-3 * 10.0 ** (level_dbm / 10.0));
    endfunction

    function automatic real dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * R0) / 1e-3);
    endfunction

    real level, pout, gain_db, small_db, previous_level, previous_gain, share, ocp1db, pae;
    real previous_gate, gate_p1db;
    int  sweep_file, found;

    initial begin
        supply = dut.VDD_FIT;

        // Awake and settled
        #1 enable = 1'b1;
        #3000;

        // Small-signal S21 of every code
        rf_in = wave(SMALL_DBM);
        for (int code = 0; code < 8; code++) begin
            gain = code;
            #1 $display("s21_code%0d_db = %.6f", code, 20.0 * $log10(rf_out / rf_in));
        end

        // Drive sweep in the top mode
        gain = 3'b111;
        sweep_file = $fopen("model_sweep.dat", "w");
        $fdisplay(sweep_file, "pin_dbm pout_dbm gain_db idd_ma pae_pct");
        found = 0;
        small_db = 0.0;
        previous_level = SMALL_DBM;
        previous_gain = 0.0;
        previous_gate = 0.0;
        for (int step = 0; SMALL_DBM + step * STEP_DB <= LAST_DBM + 1e-9; step++) begin
            level = SMALL_DBM + step * STEP_DB;
            rf_in = wave(level);
            #1;
            pout = dbm(rf_out);
            gain_db = pout - level;
            if (step == 0)
                small_db = gain_db;
            if (!found && gain_db <= small_db - 1.0) begin
                share = (previous_gain - (small_db - 1.0)) / (previous_gain - gain_db);
                ocp1db = (previous_level + previous_gain)
                       + share * (pout - (previous_level + previous_gain));
                gate_p1db = previous_gate + share * (dut.v_gate - previous_gate);
                found = 1;
            end
            if (step % 50 == 0) begin
                pae = 100.0 * (1e-3 * 10.0 ** (pout / 10.0) - 1e-3 * 10.0 ** (level / 10.0))
                    / (supply * dut.idd);
                $fdisplay(sweep_file, "%.3f %.4f %.4f %.4f %.3f", level, pout, gain_db,
                          1e3 * dut.idd, pae);
            end
            previous_level = level;
            previous_gain = gain_db;
            previous_gate = dut.v_gate;
        end
        $fclose(sweep_file);

        if (!found)
            $fatal(1, "model_sweep: no 1 dB of compression up to %.1f dBm in", LAST_DBM);
        $display("ocp1db_dbm = %.6f", ocp1db);
        $display("gate_p1db_v = %.6f", gate_p1db);
        $finish;
    end

endmodule
