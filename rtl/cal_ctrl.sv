module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] dec,
    output logic       cal,
    output logic       done,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3
);

    localparam logic [4:0] MID_SCALE = 5'b10000;
    localparam int SETTLE_CLOCKS = 4;
    localparam int VOTES = 7;

    typedef enum logic [1:0] {IDLE, SETTLE, SEARCH, FINISHED} state_t;

    logic [1:0] sync;
    logic       run;
    state_t     state;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic [2:0] ones [4];
    logic [4:0] code [4];

    // release synchronised by two flops, assertion asynchronous
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end
    assign run = sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            cal       <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
            bit_index <= 3'd4;
            for (int k = 0; k < 4; k++) begin
                ones[k] <= '0;
                code[k] <= MID_SCALE;
            end
        end else begin
            case (state)
                IDLE: if (run) begin
                    state <= SETTLE;
                    cal   <= 1'b1;
                    count <= '0;
                end

                SETTLE: if (count == 3'(SETTLE_CLOCKS - 1)) begin
                    state <= SEARCH;
                    count <= '0;
                end else begin
                    count <= count + 3'd1;
                end

                // the seventh decision of a bit is counted combinationally, so the
                // next trial code is in place before the following evaluation; the bit is
                // assigned from the vote rather than cleared on a miss, so that an unknown
                // decision leaves it unknown in simulation instead of kept
                SEARCH: begin
                    if (count == 3'(VOTES - 1)) begin
                        count <= '0;
                        for (int k = 0; k < 4; k++) begin
                            ones[k] <= '0;
                            code[k][bit_index] <= (ones[k] + 3'(dec[k]) >= 3'd4);
                            if (bit_index != 3'd0) code[k][bit_index - 3'd1] <= 1'b1;
                        end
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 3'd1;
                        for (int k = 0; k < 4; k++) ones[k] <= ones[k] + 3'(dec[k]);
                    end
                end

                default: ;
            endcase
        end
    end

    assign trim0 = code[0];
    assign trim1 = code[1];
    assign trim2 = code[2];
    assign trim3 = code[3];

endmodule
