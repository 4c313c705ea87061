module cal_ctrl_cosim (
    input  wire [5:0]  in,
    output wire [21:0] out
);

    wire       cal;
    wire       done;
    wire [4:0] trim0;
    wire [4:0] trim1;
    wire [4:0] trim2;
    wire [4:0] trim3;

    cal_ctrl logic_core (
        .clk   (in[5]),
        .rst_n (in[4]),
        .dec   (in[3:0]),
        .cal   (cal),
        .done  (done),
        .trim0 (trim0),
        .trim1 (trim1),
        .trim2 (trim2),
        .trim3 (trim3)
    );

    assign out = {cal, done, trim0, trim1, trim2, trim3};

endmodule
