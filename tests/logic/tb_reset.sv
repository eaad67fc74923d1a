// sram16x16 reset testbench

`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        ce, we, tsplit;
    logic [3:0]  a;
    logic [15:0] d;
    logic [63:0] trim;
    logic [15:0] q;
    int          unknown = 0;

    sram16x16_model dut (
        .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .TSPLIT(tsplit),
        .A(a), .D(d), .TRIM(trim), .Q(q)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count unknown bits on Q and on the ctrl outputs
    task automatic count_unknown(input string when);
        logic [22:0] outputs;
        int bits;
        outputs = {q, dut.ra, dut.rd, dut.wr, dut.ts};
        bits = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                bits++;
        $display("tb: %s: Q %h RA %b RD %b WR %b TS %b, %0d unknown bits",
                 when, q, dut.ra, dut.rd, dut.wr, dut.ts, bits);
        unknown += bits;
    endtask

    initial begin
        // Power up with every input unknown and RST_N asserted
        rst_n = 1'b0;
        {ce, we, tsplit, a, d, trim} = 'x;
        $display("tb: power up, RST_N low, inputs unknown");

        // Hold RST_N across one rising edge
        @(posedge clk);
        #1;
        count_unknown("after the reset edge");

        // Release into idle cycles
        @(negedge clk);
        #2;
        {ce, we, tsplit, a, d} = '0;
        trim = {16{4'h8}};
        rst_n = 1'b1;
        count_unknown("after release");
        repeat (2) begin
            @(posedge clk);
            #1;
            count_unknown("idle cycle");
        end

        $display("tb unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
