// cadrung_logic self-checking testbench

`timescale 1ns / 1ps

module cadrung_logic_tb;

    localparam real PERIOD = 250.0;
    localparam int BIAS_EDGE = 2;
    localparam int BUFFER_EDGE = BIAS_EDGE + 24;
    localparam int RELEASE_EDGE = BUFFER_EDGE + 12;
    localparam int READY_EDGE = RELEASE_EDGE + 16;

    logic [9:0] code;
    logic       pd;
    logic       clk;
    logic       clk_run;
    logic [6:0] t;
    logic [6:0] b;
    logic       en_bias, en_buf, unclamp, ready;
    int         failures;
    int         edges;
    logic [5:0] held;

    cadrung_logic dut (
        .CODE(code), .PD(pd), .CLK(clk), .t(t), .b(b),
        .en_bias(en_bias), .en_buf(en_buf), .unclamp(unclamp), .READY(ready)
    );

    // Clock that can be stopped
    initial clk = 1'b0;
    always begin
        #(PERIOD / 2);
        if (clk_run) clk = ~clk;
        else clk = 1'b0;
    end

    always @(posedge clk) edges++;

    function automatic logic [6:0] thermometer(input logic [2:0] msbs);
        for (int leg = 0; leg < 7; leg++) thermometer[leg] = (msbs > leg);
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (t %b, b %b, en_bias %b, en_buf %b, unclamp %b, READY %b)",
                     $realtime, what, t, b, en_bias, en_buf, unclamp, ready);
        end
    endtask

    task automatic check_powered_down(input string when);
        check((^{t, b, en_bias, en_buf, unclamp, ready}) !== 1'bx, {"known outputs ", when});
        check({t, b, en_bias, en_buf, unclamp, ready} == '0, {"all outputs low ", when});
    endtask

    task automatic check_steps(input int now);
        check(en_bias == (now >= BIAS_EDGE), $sformatf("en_bias after edge %0d", now));
        check(en_buf == (now >= BUFFER_EDGE), $sformatf("en_buf after edge %0d", now));
        check(unclamp == (now >= RELEASE_EDGE), $sformatf("unclamp after edge %0d", now));
        check(ready == (now >= READY_EDGE), $sformatf("READY after edge %0d", now));
        if (!unclamp) check(t == '0 && b == '0, $sformatf("legs grounded after edge %0d", now));
    endtask

    // Run the wake-up and check each step at its edge
    task automatic wake_up;
        @(negedge pd);
        edges = 0;
        while (edges < READY_EDGE + 4) begin
            @(posedge clk);
            #10;
            check_steps(edges);
        end
    endtask

    initial begin
        failures = 0;
        code = 10'd640;
        pd = 1'b1;
        clk_run = 1'b1;

        $display("logic bench: power-down");
        #(10 * PERIOD);
        check_powered_down("in power-down with CLK running");

        $display("logic bench: wake-up");
        fork
            wake_up();
            #(3.3 * PERIOD) pd = 1'b0;
        join

        $display("logic bench: decoder");
        for (int trial = 0; trial < 64; trial++) begin
            code = (trial * 397 + 13) % 1024;
            #20;
            check(t == thermometer(code[9:7]), $sformatf("t for code %0d", code));
            check(b == code[6:0], $sformatf("b for code %0d", code));
        end

        $display("logic bench: clock gated after READY");
`ifndef GATE_LEVEL
        held = dut.count;
`endif
        #(40 * PERIOD);
`ifndef GATE_LEVEL
        check(dut.count == held, "counter stopped after READY");
`endif
        check(ready && unclamp, "READY and release held");

        $display("logic bench: asynchronous power-down");
        clk_run = 1'b0;
        #(PERIOD);
        pd = 1'b1;
        #5;
        check_powered_down("5 ns after PD with CLK stopped");

        $display("logic bench: release while CLK is stopped");
        #(2 * PERIOD);
        fork
            wake_up();
            begin
                #(PERIOD / 3) pd = 1'b0;
                #(7 * PERIOD);
                check_powered_down("while CLK stays stopped after release");
                clk_run = 1'b1;
            end
        join

        $display("logic bench: %0d failures", failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
