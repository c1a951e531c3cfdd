// cadrung_logic reset test

`timescale 1ns / 1ps

module cadrung_logic_reset_tb;

    localparam int TRIALS = 64;

    logic [9:0] code;
    logic       pd;
    logic       clk;
    logic [6:0] t;
    logic [6:0] b;
    logic       en_bias, en_buf, unclamp, ready;
    int         unknowns;
    int         checks;
    int         seed;

    cadrung_logic dut (
        .CODE(code), .PD(pd), .CLK(clk), .t(t), .b(b),
        .en_bias(en_bias), .en_buf(en_buf), .unclamp(unclamp), .READY(ready)
    );

    // Count every output bit that is not a known 0
    task automatic sample(input string when);
        logic [17:0] outputs;
        outputs = {t, b, en_bias, en_buf, unclamp, ready};
        checks++;
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if (outputs[bit_index] !== 1'b0) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %0t: output bit %0d is %b %s", $realtime, bit_index,
                             outputs[bit_index], when);
            end
        end
    endtask

    // Draw a level that is 0, 1, x or z
    function automatic logic any_level();
        case ($unsigned($random(seed)) % 4)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        unknowns = 0;
        checks = 0;
        seed = 29;

        // Start from nothing known, PD high
        $display("reset test: PD high, CODE and CLK unknown");
        pd = 1'b1;
        code = 'x;
        clk = 1'bx;
        #100;
        sample("with every input unknown");

        // Toggle CLK and CODE at random with PD held
        for (int trial = 0; trial < TRIALS; trial++) begin
            if (trial % 16 == 0)
                $display("reset test: trial %0d of %0d", trial, TRIALS);
            for (int step = 0; step < 40; step++) begin
                for (int bit_index = 0; bit_index < 10; bit_index++)
                    code[bit_index] = any_level();
                clk = any_level();
                #(1 + $unsigned($random(seed)) % 200);
                sample($sformatf("in trial %0d, step %0d", trial, step));
            end
        end

        $display("reset test: %0d unknown or high outputs in %0d samples", unknowns, checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
