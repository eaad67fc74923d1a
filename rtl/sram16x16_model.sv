// sram16x16 behavioural model

module sram16x16_model #(
    parameter logic [15:0] SPLIT_WORD = 16'h0000
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic        TSPLIT,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [63:0] TRIM,
    output logic [15:0] Q
);

    logic [3:0]  ra;
    logic        rd, wr, ts;
    logic [15:0] din;
    logic [15:0] mem [0:15];

    ctrl u_ctrl (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .CE     (CE),
        .WE     (WE),
        .TSPLIT (TSPLIT),
        .A      (A),
        .RA     (ra),
        .RD     (rd),
        .WR     (wr),
        .TS     (ts)
    );

    // Column data latches, transparent while CLK is low
    always_latch begin
        if (!CLK)
            din = D;
    end

    // Write at the end of the word line pulse
    always @(negedge CLK) begin
        if (wr)
            mem[ra] <= din;
    end

    // Abort an access by reset
    // A write cut short while CLK is high leaves its word unknown. ctrl clears WR in the
    // same time step, so the old value of wr is still seen here.
    always @(negedge RST_N) begin
        if (CLK === 1'b1 && wr === 1'b1)
            mem[ra] <= 16'hxxxx;
    end

    // Output latches
    // A split read senses the precharge rails, whose answer the model can't know, so
    // it returns SPLIT_WORD.
    always @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            Q <= 16'h0000;
        else if (rd)
            Q <= mem[ra];
        else if (ts)
            Q <= SPLIT_WORD;
    end

endmodule
