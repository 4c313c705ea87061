`timescale 1ns / 1ps

module cal_ctrl_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int OUTPUTS = 6;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [3:0] dec = 4'bxxxx;
    logic       cal;
    logic       done;
    logic [4:0] trim0;
    logic [4:0] trim1;
    logic [4:0] trim2;
    logic [4:0] trim3;

    bit    armed = 1'b0;
    bit    unknown [OUTPUTS];
    int    samples = 0;
    int    seed = 7;
    string phase = "power-up";

    always #(PERIOD / 2) clk = ~clk;

    cal_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .cal   (cal),
        .done  (done),
        .trim0 (trim0),
        .trim1 (trim1),
        .trim2 (trim2),
        .trim3 (trim3)
    );

    initial begin
        #(PERIOD * 1000);
        $display("logic_reset: timed out in phase %s", phase);
        $fatal(1);
    end

    // comparator decisions are unknown while reset is held, seeded bits otherwise
    always @(negedge clk) begin
        if (rst_n === 1'b1) dec <= 4'($random(seed));
        else                dec <= 4'bxxxx;
    end

    task automatic sample();
        logic [4:0] value [OUTPUTS];
        string      name [OUTPUTS];
        value[0] = {4'b0000, cal};
        value[1] = {4'b0000, done};
        value[2] = trim0;
        value[3] = trim1;
        value[4] = trim2;
        value[5] = trim3;
        name[0] = "cal";
        name[1] = "done";
        name[2] = "trim0";
        name[3] = "trim1";
        name[4] = "trim2";
        name[5] = "trim3";
        samples++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if ($isunknown(value[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i < 2) $display("UNKNOWN %s is %b at %0.1f ns, %s", name[i], value[i][0], $realtime, phase);
                else       $display("UNKNOWN %s is %b at %0.1f ns, %s", name[i], value[i], $realtime, phase);
            end
        end
    endtask

    // both clock phases, once reset has first been asserted
    always @(posedge clk) if (armed) #1 sample();
    always @(negedge clk) if (armed) #1 sample();

    task automatic assert_reset(input string name);
        phase = name;
        rst_n = 1'b0;
        #0.1;
        armed = 1'b1;
        sample();
    endtask

    task automatic release_reset(input string name);
        @(negedge clk);
        #2;
        phase = name;
        rst_n = 1'b1;
    endtask

    // before the first clock edge, so only the asynchronous path can clear the outputs
    initial begin
        int unknown_outputs;
        #7;
        assert_reset("reset asserted before any clock edge");
        repeat (4) @(posedge clk);
        release_reset("first calibration");
        repeat (25) @(posedge clk);
        #(PERIOD * 0.4);
        assert_reset("reset asserted in the search");
        repeat (3) @(posedge clk);
        release_reset("second calibration");
        for (int i = 0; i < 60 && done !== 1'b1; i++) @(posedge clk);
        $display("done is %b at %0.1f ns", done, $realtime);
        phase = "after done";
        repeat (10) @(posedge clk);
        #2;

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) unknown_outputs += unknown[i];
        $display("logic_reset summary: %0d samples, %0d unknown outputs", samples, unknown_outputs);
        $finish;
    end

endmodule
