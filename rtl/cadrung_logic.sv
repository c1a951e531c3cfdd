// cadrung wake-up sequencer and decoder

module cadrung_logic #(
    // Each count is set by the slow corner (ss, 3.0 V, -40 C), read from wake-up runs of the whole DAC
    // Bias: at ss NBIAS is within 0.4 mV of its final level 1 us after en_bias, its current within 1 percent.
    parameter int BUFFER_CYCLES = 4,
    // Buffer: at ss the first stage is within 20 mV of its clamped rest and VIN within 3 mV of AVSS 2.5 us after en_buf.
    parameter int RELEASE_CYCLES = 10,
    // Output: at ss codes 1, 64, 300 and 1023 are within 1 LSB of their final levels 2.1 us after the release.
    parameter int READY_CYCLES = 10
) (
    input  logic [9:0] CODE,
    input  logic       PD,
    input  logic       CLK,
    output logic [6:0] t,
    output logic [6:0] b,
    output logic       en_bias,
    output logic       en_buf,
    output logic       unclamp,
    output logic       READY
);

    localparam int BUFFER_AT = BUFFER_CYCLES;
    localparam int RELEASE_AT = BUFFER_AT + RELEASE_CYCLES;
    localparam int READY_AT = RELEASE_AT + READY_CYCLES;
    localparam int WIDTH = $clog2(READY_AT + 1);

    logic       rst_n;
    logic [1:0] sync;
    logic       gated_clk;
    logic [WIDTH-1:0] count;

    assign rst_n = ~PD;

    // Synchronise the release of PD
    // Both stages sit in reset while PD is high, so they never toggle in power-down.
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) sync <= '0;
        else        sync <= {sync[0], 1'b1};
    end

    assign en_bias = sync[1];

    // Gate the clock once READY is up
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (CLK),
        .GATE(en_bias & ~READY),
        .GCLK(gated_clk)
    );

    // Count cycles from the bias enable
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= count + 1'b1;
    end

    // Register each step
    // unclamp is active high because every shifter parks at 0 in power-down.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            en_buf   <= 1'b0;
            unclamp  <= 1'b0;
            READY    <= 1'b0;
        end else begin
            if (count == WIDTH'(BUFFER_AT - 1))  en_buf   <= 1'b1;
            if (count == WIDTH'(RELEASE_AT - 1)) unclamp  <= 1'b1;
            if (count == WIDTH'(READY_AT - 1))   READY    <= 1'b1;
        end
    end

    // Decode the three MSBs to thermometer legs
    always_comb begin
        for (int leg = 0; leg < 7; leg++) begin
            t[leg] = unclamp & (CODE[9:7] > 3'(leg));
        end
        b = unclamp ? CODE[6:0] : 7'd0;
    end

endmodule
