// cadrung wake-up sequencer and decoder

module cadrung_logic #(
    parameter int BUFFER_CYCLES = 24,
    parameter int RELEASE_CYCLES = 12,
    parameter int READY_CYCLES = 16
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
