// cadrung_logic reset test

`timescale 1ns / 1ps

module cadrung_logic_reset_tb;

    localparam int SEEDS = 8;
    localparam int STEPS = 400;
    localparam real PERIOD = 250.0;

    logic [9:0] code;
    logic       pd;
    logic       clk;
    logic [6:0] t;
    logic [6:0] b;
    logic       en_bias, en_buf, unclamp, ready;
    int         unknowns;
    int         wrong;
    int         checks;
    int         seed;

    cadrung_logic dut (
        .CODE(code), .PD(pd), .CLK(clk), .t(t), .b(b),
        .en_bias(en_bias), .en_buf(en_buf), .unclamp(unclamp), .READY(ready)
    );

    // Draw one bit from 0, 1, x and z
    function automatic logic any_bit();
        case ($unsigned($random(seed)) % 4)
            0: any_bit = 1'b0;
            1: any_bit = 1'b1;
            2: any_bit = 1'bx;
            default: any_bit = 1'bz;
        endcase
    endfunction

    task automatic scramble_inputs;
        for (int bit_index = 0; bit_index < 10; bit_index++) code[bit_index] = any_bit();
        clk = any_bit();
    endtask

    // Count unknown and wrong output bits in power-down
    task automatic check_outputs(input string when);
        logic [17:0] outputs;
        int          found;
        outputs = {t, b, en_bias, en_buf, unclamp, ready};
        found = 0;
        checks++;
        for (int bit_index = 0; bit_index < 18; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
            else if (outputs[bit_index] !== 1'b0) wrong++;
        end
        if (found > 0 && unknowns < 20)
            $display("UNKNOWN at %0t: %0d output bits %s (t %b, b %b, en_bias %b, en_buf %b, unclamp %b, READY %b)",
                     $realtime, found, when, t, b, en_bias, en_buf, unclamp, ready);
        unknowns += found;
    endtask

    // Run a wake-up with a clean clock, so that every register holds a state before the next reset
    task automatic wake_up(input int cycles);
        pd = 1'b0;
        code = $random(seed);
        repeat (2 * cycles) begin
            #(PERIOD / 2);
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;
        end
    endtask

    initial begin
        unknowns = 0;
        wrong = 0;
        checks = 0;

        // Assert PD from power-up with every input unknown
        $display("reset test: power-up with PD high and CODE and CLK unknown");
        pd = 1'b1;
        code = 'x;
        clk = 1'bx;
        #20;
        check_outputs("at power-up");

        for (int run = 0; run < SEEDS; run++) begin
            seed = 1000 + run;
            $display("reset test: seed %0d", seed);

            // Hold PD and drive random and unknown inputs
            for (int step = 0; step < STEPS; step++) begin
                scramble_inputs();
                #($unsigned($random(seed)) % 200 + 1);
                check_outputs($sformatf("with PD held, seed %0d step %0d", seed, step));
            end

            // Assert PD again part way through a wake-up, into unknown inputs
            wake_up($unsigned($random(seed)) % 32);
            pd = 1'b1;
            scramble_inputs();
            #20;
            check_outputs($sformatf("20 ns after PD, seed %0d", seed));
        end

        $display("reset test: %0d checks, %0d unknown and %0d wrong output bits", checks, unknowns, wrong);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_wrong = %0d", wrong);
        $finish;
    end

endmodule
