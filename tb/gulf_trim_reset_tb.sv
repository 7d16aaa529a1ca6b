// Gulf trim FSM reset test
`timescale 1ns / 1ps

module gulf_trim_reset_tb;

    localparam real PERIOD = 40.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b1;
    logic [15:0] q = 16'h0000;
    logic        en, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [2:0]  trim;
    logic        done, fail;

    // Sum of unknown output bits over every check instant
    int unknowns = 0;
    int checks = 0;

    always #(PERIOD / 2.0) clk = ~clk;

    gulf_trim dut (.clk, .rst_n, .start, .q, .en, .we, .a, .d, .trim, .done, .fail);

    task automatic check(input string when);
        logic [26:0] outputs;
        int count;

        outputs = {en, we, a, d, trim, done, fail};
        count = 0;
        for (int index = 0; index < 27; index++)
            if ($isunknown(outputs[index])) count++;
        unknowns += count;
        checks++;
        $display("%-28s en %b we %b a %h d %h trim %b done %b fail %b, %0d unknown",
                 when, en, we, a, d, trim, done, fail, count);
    endtask

    initial begin
        // assert reset at 1 ns, before any rise, with start held high
        #1 rst_n = 1'b0;
        #1 check("reset, before the first rise");
        repeat (3) begin
            @(posedge clk) #2;
            check("reset, after a rise");
        end

        // release away from the rise
        @(negedge clk) start = 1'b0;
        rst_n = 1'b1;
        #1 check("released");
        repeat (3) begin
            @(posedge clk) #2;
            check("released, after a rise");
        end

        // run into the writes and the search
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (24) begin
            @(posedge clk) #2;
            check("started, after a rise");
        end

        $display("%0d checks of 27 output bits", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
