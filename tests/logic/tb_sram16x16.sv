// sram16x16 logic testbench

`timescale 1ns/1ps

module tb_sram16x16;

    localparam real PERIOD = 20.0;
    localparam logic [15:0] SPLIT_WORD = 16'h5a3c;
    localparam int RANDOM_OPS = 4000;
    localparam int REPORT_LIMIT = 20;

    typedef enum logic [1:0] {IDLE, WRITE, READ, SPLIT} op_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ce = 1'b0, we = 1'b0, tsplit = 1'b0;
    logic [3:0]  a = 4'h0;
    logic [15:0] d = 16'h0000;
    logic [63:0] trim = {16{4'h8}};
    logic [15:0] q;

    logic [15:0] ref_mem [0:15];
    logic        ref_valid [0:15];
    logic [15:0] ref_q;
    logic        ref_q_known;
    int          failures = 0;
    int          checks = 0;
    integer      seed = 20260;

    sram16x16_model #(.SPLIT_WORD(SPLIT_WORD)) dut (
        .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .TSPLIT(tsplit),
        .A(a), .D(d), .TRIM(trim), .Q(q)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Compare the ctrl outputs with the operation and address taken
    task automatic check_ctrl(input op_t op, input logic [3:0] addr, input logic in_reset);
        logic [3:0] want_ra;
        logic want_rd, want_wr, want_ts;
        want_ra = in_reset ? 4'h0 : addr;
        want_rd = !in_reset && op == READ;
        want_wr = !in_reset && op == WRITE;
        want_ts = !in_reset && op == SPLIT;
        checks++;
        if (dut.ra !== want_ra)
            fail($sformatf("RA %b, expected %b", dut.ra, want_ra));
        if ({dut.rd, dut.wr, dut.ts} !== {want_rd, want_wr, want_ts})
            fail($sformatf("RD WR TS %b%b%b, expected %b%b%b for %s",
                           dut.rd, dut.wr, dut.ts, want_rd, want_wr, want_ts, op.name()));
    endtask

    // Compare Q with the reference just before the next rising edge
    task automatic check_q(input string what);
        checks++;
        if (ref_q_known && q !== ref_q)
            fail($sformatf("%s: Q %h, expected %h", what, q, ref_q));
    endtask

    // Drive one operation from CLK fall and check it through the cycle
    task automatic cycle(input op_t op, input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        #2;
        ce = op != IDLE;
        we = op == WRITE;
        tsplit = op == SPLIT;
        a = addr;
        d = data;

        @(posedge clk);
        #1;
        check_ctrl(op, addr, 1'b0);

        case (op)
            WRITE: begin
                ref_mem[addr] = data;
                ref_valid[addr] = 1'b1;
            end
            READ: begin
                ref_q = ref_mem[addr];
                ref_q_known = ref_valid[addr];
            end
            SPLIT: begin
                ref_q = SPLIT_WORD;
                ref_q_known = 1'b1;
            end
            default: ;
        endcase

        @(negedge clk);
        #(PERIOD / 2 - 1);
        check_q($sformatf("%s of word %0d", op.name(), addr));
    endtask

    // Assert RST_N a few ns into the high phase of an access
    // RST_N stays low across the next rising edge, which clears the address registers.
    task automatic reset_during(input op_t op, input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk);
        #2;
        ce = op != IDLE;
        we = op == WRITE;
        tsplit = op == SPLIT;
        a = addr;
        d = data;

        @(posedge clk);
        #1;
        check_ctrl(op, addr, 1'b0);
        #2;
        rst_n = 1'b0;
        #1;
        checks++;
        if ({dut.rd, dut.wr, dut.ts} !== 3'b000)
            fail("RD WR TS not cleared at once by RST_N");
        if (dut.ra !== addr)
            fail($sformatf("RA moved to %b during the aborted access", dut.ra));

        // An aborted write leaves its own word unknown, never another
        if (op == WRITE)
            ref_valid[addr] = 1'b0;
        ref_q = 16'h0000;
        ref_q_known = 1'b1;

        @(posedge clk);
        #1;
        check_ctrl(op, addr, 1'b1);
        check_q("Q during reset");

        @(negedge clk);
        #2;
        ce = 1'b0;
        rst_n = 1'b1;
    endtask

    function automatic logic [15:0] pattern(input int index);
        return 16'ha5c3 ^ (16'h1111 * index[3:0]) ^ {index[3:0], 12'h000};
    endfunction

    task automatic read_all;
        for (int word = 0; word < 16; word++)
            cycle(READ, word[3:0], 16'h0000);
    endtask

    initial begin
        op_t op;
        logic [3:0] addr;
        logic [15:0] data;
        int pick;

        for (int word = 0; word < 16; word++) begin
            ref_mem[word] = 16'hxxxx;
            ref_valid[word] = 1'b0;
        end
        ref_q = 16'h0000;
        ref_q_known = 1'b1;

        // Reset over two rising edges
        $display("tb: reset");
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2;
        rst_n = 1'b1;
        check_q("Q after reset");

        // Fill every word
        $display("tb: write and read every word");
        for (int word = 0; word < 16; word++)
            cycle(WRITE, word[3:0], pattern(word));
        read_all();

        // Back-to-back writes of inverse words
        $display("tb: back-to-back inverse writes");
        for (int word = 0; word < 16; word++) begin
            cycle(WRITE, word[3:0], pattern(word));
            cycle(WRITE, word[3:0], ~pattern(word));
            cycle(READ, word[3:0], 16'h0000);
            cycle(WRITE, word[3:0] ^ 4'h1, pattern(word));
            cycle(WRITE, word[3:0], pattern(word));
            cycle(READ, word[3:0] ^ 4'h1, 16'h0000);
            cycle(READ, word[3:0], 16'h0000);
        end

        // Q holds through writes and idle cycles
        $display("tb: Q holds through writes and idle cycles");
        cycle(READ, 4'd3, 16'h0000);
        cycle(WRITE, 4'd3, 16'hffff);
        cycle(IDLE, 4'd9, 16'h1234);
        cycle(IDLE, 4'd3, 16'h0000);
        cycle(WRITE, 4'd12, 16'h0000);
        cycle(READ, 4'd3, 16'h0000);

        // Split reads
        $display("tb: split reads");
        cycle(READ, 4'd6, 16'h0000);
        cycle(SPLIT, 4'd6, 16'h0000);
        cycle(IDLE, 4'd0, 16'h0000);
        cycle(SPLIT, 4'd15, 16'hffff);
        read_all();

        // Reset in the middle of accesses
        $display("tb: reset during a write, a read and a split read");
        reset_during(WRITE, 4'd5, 16'h0ff0);
        read_all();
        cycle(WRITE, 4'd5, 16'h5555);
        reset_during(READ, 4'd10, 16'h0000);
        read_all();
        reset_during(SPLIT, 4'd0, 16'h0000);
        reset_during(IDLE, 4'd7, 16'h0000);
        read_all();

        // Random operations
        $display("tb: %0d random operations", RANDOM_OPS);
        for (int count = 0; count < RANDOM_OPS; count++) begin
            pick = $unsigned($random(seed)) % 100;
            addr = $random(seed);
            data = $random(seed);
            if (pick < 40)
                op = WRITE;
            else if (pick < 80)
                op = READ;
            else if (pick < 88)
                op = IDLE;
            else
                op = SPLIT;
            if (pick == 99)
                reset_during(op, addr, data);
            else
                cycle(op, addr, data);
        end
        read_all();

        $display("tb: %0d checks", checks);
        $display("tb failures = %0d", failures);
        $finish;
    end

endmodule
