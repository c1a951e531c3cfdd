// cadrung_logic self-checking testbench

`timescale 1ns / 1ps

module cadrung_logic_tb;

    localparam real PERIOD = 250.0;
    localparam int BIAS_EDGE = 2;
    localparam int BUFFER_EDGE = BIAS_EDGE + 4;
    localparam int RELEASE_EDGE = BUFFER_EDGE + 10;
    localparam int READY_EDGE = RELEASE_EDGE + 10;
    localparam int LAST_EDGE = READY_EDGE + 4;

    logic [9:0] code;
    logic       pd;
    logic       clk;
    logic       clk_run;
    logic [6:0] t;
    logic [6:0] b;
    logic       en_bias, en_buf, unclamp, ready;
    int         failures;
    int         edges;
    int         gated_edges;
    int         seed;
    int         stop_edge;
    int         stops[6] = '{1, 4, 10, 20, READY_EDGE - 1, READY_EDGE + 1};

    cadrung_logic dut (
        .CODE(code), .PD(pd), .CLK(clk), .t(t), .b(b),
        .en_bias(en_bias), .en_buf(en_buf), .unclamp(unclamp), .READY(ready)
    );

    // Clock that stops at the level it has
    initial clk = 1'b0;
    always begin
        #(PERIOD / 2);
        if (clk_run) clk = ~clk;
    end

    // Count edges of CLK and of the gated clock
    always @(posedge clk) edges++;
    always @(posedge dut.clock_gate.GCLK) gated_edges++;

    function automatic logic [6:0] thermometer(input logic [2:0] msbs);
        for (int leg = 0; leg < 7; leg++) thermometer[leg] = (msbs > leg);
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0t: %s (code %0d, t %b, b %b, en_bias %b, en_buf %b, unclamp %b, READY %b)",
                         $realtime, what, code, t, b, en_bias, en_buf, unclamp, ready);
        end
    endtask

    task automatic check_powered_down(input string when);
        check((^{t, b, en_bias, en_buf, unclamp, ready}) !== 1'bx, {"known outputs ", when});
        check({t, b, en_bias, en_buf, unclamp, ready} === '0, {"all outputs low ", when});
    endtask

    // Compare every output with the step that edge count now has reached
    task automatic check_steps(input int now);
        string at;
        at = $sformatf("after edge %0d", now);
        check(en_bias === (now >= BIAS_EDGE), {"en_bias ", at});
        check(en_buf === (now >= BUFFER_EDGE), {"en_buf ", at});
        check(unclamp === (now >= RELEASE_EDGE), {"unclamp ", at});
        check(ready === (now >= READY_EDGE), {"READY ", at});
        if (now >= RELEASE_EDGE) begin
            check(t === thermometer(code[9:7]), {"t decoded ", at});
            check(b === code[6:0], {"b decoded ", at});
        end else begin
            check(t === '0 && b === '0, {"legs grounded ", at});
        end
    endtask

    // Release PD away from any clock edge and restart the count
    task automatic release_pd(input bit in_high_phase);
        if (in_high_phase) @(posedge clk);
        else @(negedge clk);
        #(PERIOD / 6);
        pd = 1'b0;
        edges = 0;
    endtask

    // Run the clock to edge last, checking after each edge and in each low phase
    // It returns 10 ns after edge last, in the high phase of CLK.
    task automatic run_to(input int last);
        while (edges < last) begin
            @(posedge clk);
            #10;
            check_steps(edges);
            if (edges < last) begin
                #(PERIOD / 2);
                check_steps(edges);
                code = $random(seed);
            end
        end
    endtask

    // Assert PD now and hold it for three cycles of a running clock
    task automatic power_down(input string when);
        pd = 1'b1;
        #5;
        check_powered_down({"5 ns after PD ", when});
        repeat (3) begin
            @(posedge clk);
            #10;
            code = $random(seed);
            check_powered_down({"with PD held ", when});
        end
    endtask

    initial begin
        failures = 0;
        seed = 17;
        code = 10'd640;
        pd = 1'b1;
        clk_run = 1'b1;

        $display("logic bench: power-down with CLK running");
        #(10 * PERIOD);
        gated_edges = 0;
        repeat (8) begin
            @(negedge clk);
            code = $random(seed);
            #10;
            check_powered_down("in power-down with CLK running");
        end
        check(gated_edges == 0, "gated clock still in power-down");

        $display("logic bench: wake-up, every edge");
        release_pd(1'b0);
        run_to(LAST_EDGE);

        $display("logic bench: decoder, all 1024 codes");
        for (int value = 0; value < 1024; value++) begin
            code = value;
            #20;
            check(t === thermometer(code[9:7]), $sformatf("t for code %0d", value));
            check(b === code[6:0], $sformatf("b for code %0d", value));
        end

        $display("logic bench: clock gated after READY");
        gated_edges = 0;
        #(40 * PERIOD);
        check(gated_edges == 0, "gated clock stopped after READY");
        check(ready && unclamp && en_buf && en_bias, "every step held after READY");

        $display("logic bench: PD asserted at every edge of the sequence, in both clock phases");
        for (int stop = 0; stop <= LAST_EDGE; stop++) begin
            for (int phase = 0; phase < 2; phase++) begin
                power_down($sformatf("at edge %0d, %s phase", stop, phase ? "low" : "high"));
                release_pd(phase[0]);
                run_to(stop);
                if (phase) #(PERIOD / 2);
            end
        end

        $display("logic bench: clean restart after the last power-down");
        power_down("before the final restart");
        release_pd(1'b1);
        run_to(LAST_EDGE);

        $display("logic bench: CLK stopped and restarted inside each step");
        foreach (stops[index]) begin
            for (int level = 0; level < 2; level++) begin
                stop_edge = stops[index];
                power_down($sformatf("before a stop at edge %0d", stop_edge));
                release_pd(1'b0);
                run_to(stop_edge);
                if (level == 0) #(PERIOD / 2);
                clk_run = 1'b0;
                repeat (20) begin
                    #(PERIOD);
                    check(clk === level[0], "CLK held at its stopped level");
                    check_steps(stop_edge);
                end
                clk_run = 1'b1;
                run_to(LAST_EDGE);
            end
        end

        $display("logic bench: PD with CLK stopped, then released while CLK is stopped");
        for (int level = 0; level < 2; level++) begin
            power_down("before the stopped-clock case");
            release_pd(1'b1);
            run_to(BUFFER_EDGE + 3);
            if (level == 0) #(PERIOD / 2);
            clk_run = 1'b0;
            #(PERIOD);
            pd = 1'b1;
            #5;
            check_powered_down("5 ns after PD with CLK stopped");
            #(2 * PERIOD);
            pd = 1'b0;
            edges = 0;
            repeat (7) begin
                #(PERIOD);
                check_powered_down("while CLK stays stopped after release");
            end
            clk_run = 1'b1;
            run_to(LAST_EDGE);
        end

        $display("logic bench: %0d failures", failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
