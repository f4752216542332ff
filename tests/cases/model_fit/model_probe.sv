// ----------------------------------------------------------------------------
// model_probe.sv    Model outputs and currents at set inputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_probe;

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

    task automatic drive(input real level, input string name);
        rf_in = level;
        #1;
        $display("out_%s = %.9g", name, rf_out);
        $display("ipa_%s = %.9g", name, dut.i_vdd_pa);
    endtask

    task automatic idle(input logic [2:0] code);
        rf_in = 0.0;
        gain  = code;
        #1;
        $display("ivdd_code%0d = %.9g", code, dut.i_vdd);
        $display("idrv_code%0d = %.9g", code, dut.i_vdd_drv);
    endtask

    initial begin
        supply = dut.VDD_FIT;
        #1 enable = 1'b1;
        #3000;

        // Top mode
        drive(0.05, "a");
        drive(0.24, "b");
        drive(0.6, "c");
        drive(0.9, "d");
        drive(2.0, "e");
        drive(5.0, "f");

        // Idle currents
        for (int code = 0; code < 8; code++)
            idle(code);

        // Feedthrough of code 000
        gain  = 3'b000;
        rf_in = 0.01;
        #1 $display("out_mute = %.9g", rf_out);
        $finish;
    end

endmodule
