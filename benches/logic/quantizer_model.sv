`timescale 1ns / 1ps

module quantizer_model #(
    parameter int STEP_UV = 2500,
    parameter int NOISE_UV = 625,
    parameter int SEED = 20261
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim0,
    input  logic [4:0] trim1,
    input  logic [4:0] trim2,
    input  logic [4:0] trim3,
    output logic [3:0] dec
);

    int offset_uv [4];
    int seed = SEED;
    int decisions = 0;
    int flipped = 0;

    // one unknown decision of one comparator, on the given clock of cal
    int unknown_comparator = -1;
    int unknown_clock = -1;
    int cal_clock = 0;

    initial begin
        dec = 4'b0000;
        for (int k = 0; k < 4; k++) offset_uv[k] = 0;
    end

    task automatic set_offsets(input int first, input int second, input int third, input int fourth);
        offset_uv[0] = first;
        offset_uv[1] = second;
        offset_uv[2] = third;
        offset_uv[3] = fourth;
    endtask

    // each code above 10000 pulls the input-referred offset down by one step, and the
    // half-step element pushes the reading toward 1 (bit kept) while cal is high
    function automatic int level_uv(input int k, input logic [4:0] code, input logic calibrating);
        level_uv = offset_uv[k] - STEP_UV * (int'(code) - 16);
        if (calibrating) level_uv = level_uv + STEP_UV / 2;
    endfunction

    // decisions latch on the falling edge, as the comparators do
    always @(negedge clk) begin
        logic [4:0] code [4];
        int level;
        int noise;
        code[0] = trim0;
        code[1] = trim1;
        code[2] = trim2;
        code[3] = trim3;
        if (cal === 1'b1) cal_clock = cal_clock + 1;
        else              cal_clock = 0;
        for (int k = 0; k < 4; k++) begin
            noise = $dist_normal(seed, 0, NOISE_UV);
            if ($isunknown(code[k]) || $isunknown(cal) || (k == unknown_comparator && cal_clock == unknown_clock)) begin
                dec[k] <= 1'bx;
            end else begin
                level = level_uv(k, code[k], cal);
                dec[k] <= (level + noise > 0);
                if (cal) begin
                    decisions = decisions + 1;
                    if ((level + noise > 0) != (level > 0)) flipped = flipped + 1;
                end
            end
        end
    end

endmodule
