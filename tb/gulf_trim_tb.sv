// Gulf trim FSM testbench
`timescale 1ns / 1ps

module gulf_trim_tb;

    localparam real PERIOD = 40.0;
    localparam int CYCLE_LIMIT = 200;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] q;
    logic        en, we;
    logic [3:0]  a;
    logic [15:0] d;
    logic [2:0]  trim;
    logic        done, fail;

    int failures = 0;

    always #(PERIOD / 2.0) clk = ~clk;

    gulf_trim dut (.clk, .rst_n, .start, .q, .en, .we, .a, .d, .trim, .done, .fail);

    gulf_macro_model #(.PERIOD(PERIOD)) macro (.clk, .en, .we, .a, .d, .trim, .q);

    // One trim run against the model. ones and zeros give the codes at which
    // each row reads right; bad_code turns wrong from its bad_from'th visit.
    task automatic run_case(input string name, input logic [7:0] ones, input logic [7:0] zeros,
                            input logic [2:0] bad_code, input int bad_from, input bit reset,
                            input logic [2:0] expected_trim, input logic expected_fail);
        int cycles;
        string problem;
        string verdict = "PASS";

        macro.configure(ones, zeros, bad_code, bad_from);
        problem = "";

        // reset across two rises
        if (reset) begin
            @(negedge clk) rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
        end

        // pulse start for one rise
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // wait for done
        cycles = 0;
        while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk) #2;
            cycles++;
        end

        if (done !== 1'b1) begin
            problem = $sformatf("no done within %0d cycles", CYCLE_LIMIT);
        end else begin
            if (trim !== expected_trim || fail !== expected_fail)
                problem = "wrong result";
            if (macro.low_during_search != 0)
                problem = $sformatf("%0d captures with EN low during the search", macro.low_during_search);
            for (int code = 0; code < 8; code++)
                if (macro.visits[code] == 0) problem = $sformatf("code %0d never set", code);

            // result must hold while idle
            repeat (3) @(posedge clk) #2;
            if (done !== 1'b1 || trim !== expected_trim || fail !== expected_fail || en !== 1'b0)
                if (problem == "") problem = "result not held after done";
        end

        if (problem != "") begin
            failures++;
            verdict = "FAIL";
            problem = {", ", problem};
        end
        $display("%s %-36s trim %0d fail %0d, expected trim %0d fail %0d, %0d cycles%s",
                 verdict, name, trim, fail, expected_trim, expected_fail, cycles, problem);
    endtask

    initial begin
        // codes with both rows right, and the expected result
        run_case("none pass",                     8'h00, 8'h00, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("one passes (5)",                8'h20, 8'h20, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("two pass (3, 4)",               8'h18, 8'h18, 3'd0, 0, 1, 3'd3, 1'b0);
        run_case("two pass (6, 7)",               8'hC0, 8'hC0, 3'd0, 0, 1, 3'd6, 1'b0);
        run_case("two pass (0, 1)",               8'h03, 8'h03, 3'd0, 0, 1, 3'd0, 1'b0);
        run_case("all pass",                      8'hFF, 8'hFF, 3'd0, 0, 1, 3'd3, 1'b0);
        run_case("gap (1, 2, 4, 5)",              8'h36, 8'h36, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("gap (0 to 2, 7)",               8'h87, 8'h87, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("gap (0 to 2, 5)",               8'h27, 8'h27, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("gap (1 to 3, 5, 6)",            8'h6E, 8'h6E, 3'd0, 0, 1, 3'd0, 1'b1);
        run_case("codes 1 to 6",                  8'h7E, 8'h7E, 3'd0, 0, 1, 3'd3, 1'b0);
        run_case("codes 2 to 7",                  8'hFC, 8'hFC, 3'd0, 0, 1, 3'd4, 1'b0);
        run_case("codes 0 to 4",                  8'h1F, 8'h1F, 3'd0, 0, 1, 3'd2, 1'b0);
        run_case("codes 3 to 7",                  8'hF8, 8'hF8, 3'd0, 0, 1, 3'd5, 1'b0);

        // re-read at the midpoint fails
        run_case("codes 1 to 5, re-read at 3 fails",  8'h3E, 8'h3E, 3'd3, 2, 1, 3'd0, 1'b1);
        run_case("codes 2 to 7, re-read at 4 fails",  8'hFC, 8'hFC, 3'd4, 2, 1, 3'd0, 1'b1);

        // one row misread at a time
        run_case("ones below 2, zeros above 5 wrong", 8'hFC, 8'h3F, 3'd0, 0, 1, 3'd3, 1'b0);
        run_case("zeros wrong outside 1 to 4",        8'hFF, 8'h1E, 3'd0, 0, 1, 3'd2, 1'b0);
        run_case("ones wrong outside 3 to 6",         8'h78, 8'hFF, 3'd0, 0, 1, 3'd4, 1'b0);

        // second start from the last result, no reset
        run_case("codes 1 to 3, started again",       8'h0E, 8'h0E, 3'd0, 0, 0, 3'd2, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
