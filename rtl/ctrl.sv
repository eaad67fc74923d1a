// sram16x16 control registers

module ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic       TSPLIT,
    input  logic [3:0] A,
    output logic [3:0] RA,
    output logic       RD,
    output logic       WR,
    output logic       TS
);

    // Operation registers
    // The operation is decoded ahead of its three registers, so RD, WR and TS come
    // straight from flip-flops and can't glitch when one operation follows another.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            RD <= 1'b0;
            WR <= 1'b0;
            TS <= 1'b0;
        end else begin
            RD <= CE & ~WE & ~TSPLIT;
            WR <= CE & WE;
            TS <= CE & ~WE & TSPLIT;
        end
    end

    // Address registers
    // The address clears only at a rising edge taken with RST_N low, when RD, WR and TS
    // are already 0. An asynchronous clear could move RA through the predecoder while
    // a word line is still up, so RST_N must be held low across at least one rising edge.
    always_ff @(posedge CLK) begin
        if (!RST_N)
            RA <= 4'b0000;
        else
            RA <= A;
    end

endmodule
