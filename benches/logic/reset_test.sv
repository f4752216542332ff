// ----------------------------------------------------------------------------
// reset_test.sv    Decoder outputs with the enable low and unknown gain
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_test;

    // Four-state variables, so x and z reach the decoder's inputs
    logic       enable = 1'b0;
    logic [2:0] gain;
    logic [2:0] seg_on;
    logic       en;
    logic       en_b;

    gain_ctrl dut (
        .enable (enable),
        .gain   (gain),
        .seg_on (seg_on),
        .en     (en),
        .en_b   (en_b)
    );

    int unknown_outputs = 0;
    int cases           = 0;

    task automatic check_outputs();
        #1;
        cases++;
        if (dut.gain !== gain || dut.enable !== 1'b0) begin
            $display("FAIL: the decoder reads gain %b and enable %b, driven %b and 0",
                     dut.gain, dut.enable, gain);
            $fatal(1);
        end
        if ($isunknown(seg_on)) begin
            unknown_outputs++;
            $display("UNKNOWN seg_on %b with the enable low and gain %b", seg_on, gain);
        end
        if ($isunknown(en)) begin
            unknown_outputs++;
            $display("UNKNOWN en %b with the enable low and gain %b", en, gain);
        end
        if ($isunknown(en_b)) begin
            unknown_outputs++;
            $display("UNKNOWN en_b %b with the enable low and gain %b", en_b, gain);
        end
    endtask

    function automatic logic level(input int digit);
        case (digit)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        // Gain never driven
        check_outputs();

        gain = 3'bzzz;
        check_outputs();

        // Every mix of 0, 1, x and z
        for (int mix = 0; mix < 64; mix++) begin
            gain = {level(mix / 16), level((mix / 4) % 4), level(mix % 4)};
            check_outputs();
        end

        if (cases != 66) begin
            $display("FAIL: %0d cases checked, 66 expected", cases);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
