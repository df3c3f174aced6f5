// test case: the sequencer's parameter lines, with a settle count of its own
module lna_wake #(
    // bypass closed for the charge
    parameter int N_CHARGE = 96,
    parameter int N_SETTLE = 24
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_EN,
    output logic FAST_EN,
    output logic READY
);
endmodule
