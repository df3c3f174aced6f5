module wake_reference #(
    parameter int N_CHARGE = 96,
    parameter int N_SETTLE = 44
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_EN,
    output logic FAST_EN,
    output logic READY
);

    // rising edges since EN and RST_N were last both high; the first two fill the synchroniser
    localparam int CHARGE_AT = 3;
    localparam int SETTLE_AT = CHARGE_AT + N_CHARGE;
    localparam int ON_AT = SETTLE_AT + N_SETTLE;

    int edges = 0;

    always @(posedge CLK or negedge RST_N or negedge EN) begin
        if (RST_N !== 1'b1 || EN !== 1'b1)
            edges <= 0;
        else if (edges < ON_AT)
            edges <= edges + 1;
    end

    assign BIAS_EN = edges >= CHARGE_AT;
    assign FAST_EN = edges >= CHARGE_AT && edges < SETTLE_AT;
    assign READY = edges >= ON_AT;

endmodule
