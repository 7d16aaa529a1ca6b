// Gulf macro model for the trim bench
`timescale 1ns / 1ps

module gulf_macro_model #(
    parameter real PERIOD = 40.0,
    parameter real ACCESS = 14.0
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [2:0]  trim,
    output logic [15:0] q
);

    // Flip half the bits of a misread, so it never passes for the other row
    localparam logic [15:0] GARBLE = 16'h5A5A;

    logic [15:0] memory [0:15];

    // Codes at which a stored one reads as one, and a stored zero as zero.
    // A code passes where both hold.
    logic [7:0] ones_right;
    logic [7:0] zeros_right;

    // Every read at bad_code is wrong from its bad_from'th visit on (0: never)
    logic [2:0] bad_code;
    int         bad_from;

    int visits [0:7];
    int low_during_search;
    int low_pending;
    logic started;

    logic       previous_en;
    logic [2:0] previous_code;
    logic       previous_known;

    initial q = 16'h0000;

    // clear the counters and set the case
    task automatic configure(input logic [7:0] ones, input logic [7:0] zeros,
                             input logic [2:0] code, input int from);
        ones_right = ones;
        zeros_right = zeros;
        bad_code = code;
        bad_from = from;
        for (int index = 0; index < 8; index++) visits[index] = 0;
        low_during_search = 0;
        low_pending = 0;
        started = 1'b0;
        previous_en = 1'b0;
        previous_code = 3'd0;
        previous_known = 1'b0;
    endtask

    function automatic logic [15:0] misread(input logic [15:0] word, input logic [2:0] code);
        logic [15:0] seen;
        seen = word;
        if (!ones_right[code]) seen = seen & ~word;
        if (!zeros_right[code]) seen = seen | ~word;
        return seen;
    endfunction

    // Capture the request and the code at the rise
    always @(posedge clk) begin
        logic        capture_en, capture_we;
        logic [3:0]  capture_a;
        logic [15:0] capture_d, word;
        logic [2:0]  code;
        logic        good, stepped;

        capture_en = en;
        capture_we = we;
        capture_a = a;
        capture_d = d;
        code = trim;

        stepped = !previous_known || !previous_en || code !== previous_code;
        if (capture_en === 1'b1 && stepped && !$isunknown(code)) visits[code]++;

        // count EN low between the first and last read of the search
        if (capture_en !== 1'b1 && started) low_pending++;

        if (capture_en === 1'b1 && capture_we === 1'b1) begin
            memory[capture_a] = capture_d;
        end else if (capture_en === 1'b1 && capture_we === 1'b0) begin
            started = 1'b1;
            low_during_search += low_pending;
            low_pending = 0;
            word = memory[capture_a];

            // misread the first read after a code step or after EN was low
            good = !stepped && !$isunknown({capture_a, code});
            if (good && bad_from > 0 && code == bad_code && visits[code] >= bad_from) good = 1'b0;

            #(ACCESS);
            if (!good) q = word ^ GARBLE;
            else q = misread(word, code);

            // Misread too if the code moves before the next rise. The check
            // ends 1 ns short of it, because the FSM's own step lands on it.
            @(negedge clk);
            if (trim !== code) good = 1'b0;
            #(PERIOD / 2.0 - 1.0);
            if (trim !== code) good = 1'b0;
            if (!good) q = word ^ GARBLE;
        end

        previous_en = capture_en === 1'b1;
        previous_code = code;
        previous_known = 1'b1;
    end

endmodule
