// Gulf trim search
module gulf_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] q,
    output logic        en,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [2:0]  trim,
    output logic        done,
    output logic        fail
);

    typedef enum logic [2:0] {IDLE, WRITE, SEARCH, CHOOSE, CHECK, FINISH} state_t;

    // A code's four cycles: settle read, row 15, row 0, then a read that holds
    // the code while the macro still reads row 0. The macro captures a request
    // one edge after it is issued and Q is sampled one edge after that.
    localparam logic [1:0] SETTLE = 2'd0, READ_ONE = 2'd1, READ_ZERO = 2'd2, HOLD = 2'd3;

    state_t     state;
    logic [3:0] row;
    logic [1:0] phase;
    logic [7:0] passing;
    logic       one_right;
    logic       failed;

    logic [2:0] lowest, highest;
    logic       any_pass, several, gapless;

    // passing codes: lowest, highest and whether they form one run
    always_comb begin
        lowest = 3'd0;
        highest = 3'd0;
        for (int code = 7; code >= 0; code--)
            if (passing[code]) lowest = 3'(code);
        for (int code = 0; code < 8; code++)
            if (passing[code]) highest = 3'(code);
        any_pass = |passing;
        several = any_pass && (highest != lowest);
        gapless = 1'b1;
        for (int code = 0; code < 8; code++)
            if (3'(code) > lowest && 3'(code) < highest && !passing[code]) gapless = 1'b0;
    end

    // the read issued two edges ago is on Q now
    wire one_read_right = (q == 16'hFFFF);
    wire zero_read_right = (q == 16'h0000);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            row <= 4'd0;
            phase <= SETTLE;
            passing <= 8'd0;
            one_right <= 1'b0;
            failed <= 1'b0;
            en <= 1'b0;
            we <= 1'b0;
            a <= 4'd0;
            d <= 16'h0000;
            trim <= 3'd0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    en <= 1'b0;
                    we <= 1'b0;
                    if (start) begin
                        state <= WRITE;
                        row <= 4'd0;
                        passing <= 8'd0;
                        failed <= 1'b0;
                        done <= 1'b0;
                        fail <= 1'b0;
                        en <= 1'b1;
                        we <= 1'b1;
                        a <= 4'd0;
                        d <= 16'h0000;
                    end
                end

                // rows 0 to 14 hold zeros, row 15 ones
                WRITE: begin
                    if (row == 4'd15) begin
                        state <= SEARCH;
                        phase <= SETTLE;
                        trim <= 3'd0;
                        we <= 1'b0;
                        a <= 4'd0;
                        d <= 16'h0000;
                    end else begin
                        row <= row + 4'd1;
                        a <= row + 4'd1;
                        d <= (row + 4'd1 == 4'd15) ? 16'hFFFF : 16'h0000;
                    end
                end

                // every code in turn, EN high throughout
                SEARCH, CHECK: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        SETTLE:    a <= 4'd15;
                        READ_ONE:  a <= 4'd0;
                        READ_ZERO: begin
                            a <= 4'd0;
                            one_right <= one_read_right;
                        end
                        HOLD: begin
                            if (state == CHECK) begin
                                state <= FINISH;
                                failed <= !(one_right && zero_read_right);
                                en <= 1'b0;
                            end else begin
                                passing[trim] <= one_right && zero_read_right;
                                if (trim == 3'd7) state <= CHOOSE;
                                else trim <= trim + 3'd1;
                            end
                        end
                    endcase
                end

                // midpoint of the passing codes, read again there
                CHOOSE: begin
                    if (several && gapless) begin
                        state <= CHECK;
                        phase <= SETTLE;
                        trim <= 3'((4'(lowest) + 4'(highest)) >> 1);
                    end else begin
                        state <= FINISH;
                        failed <= 1'b1;
                        en <= 1'b0;
                    end
                end

                // fail rises with done, and a failed search leaves code 0
                FINISH: begin
                    done <= 1'b1;
                    fail <= failed;
                    if (failed) trim <= 3'd0;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
