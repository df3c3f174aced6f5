module lna_wake #(
    // bypass closed for 96 cycles (3.0 us): the divider charges REF and G together, and needs
    // 8.1 time constants (2.45 us) at ss_cold before A0 times its error is under 5 mV; the wake
    // bench with this charge time (signoff sim signoff/nerveless_lna.toml wake --corner ss_cold,
    // extracted core) has RFOUT settled 1.65 us after BIAS_EN, before the bypass opens
    parameter int N_CHARGE = 96,
    // bypass open for 44 cycles (1.375 us) before READY. GOUT settles last: REFG charges without
    // a bypass, and at ff transistors with wcs passives, where A0 is high and REFG slow, GOUT was
    // within 5 mV only 4.00 us after EN, 0.91 us after the bypass opened (wakeup bench on
    // nerveless_rx at that crossing, make crossings, with 32 cycles: READY 0.09 us after it).
    // 44 cycles put READY at 4.47 us, 0.47 us after that and 0.53 us inside the 5 us of
    // ready_time; they also exceed the gate's time constant Rg (Cc + C_G) of 0.87 us at ss_cold,
    // through which the charge that the opening injects decays
    parameter int N_SETTLE = 44
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_EN,
    output logic FAST_EN,
    output logic READY
);

    localparam int COUNT_MAX = (N_CHARGE > N_SETTLE) ? N_CHARGE : N_SETTLE;
    // one bit at least, because $clog2 gives zero when both counts are 1
    localparam int COUNT_BITS = (COUNT_MAX > 1) ? $clog2(COUNT_MAX) : 1;

    // EN low or RST_N low clears every register at once, so sleep needs no clock edge
    logic clear_n;
    assign clear_n = RST_N & EN;

    // release through two flops
    logic [1:0] sync;
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // the state is held in the output registers themselves:
    // SLEEP 000, CHARGE 110, SETTLE 100, ON 101 (BIAS_EN FAST_EN READY)
    logic [COUNT_BITS-1:0] count;
    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            BIAS_EN <= 1'b0;
            FAST_EN <= 1'b0;
            READY <= 1'b0;
            count <= '0;
        end else if (!BIAS_EN) begin
            if (sync[1]) begin
                BIAS_EN <= 1'b1;
                FAST_EN <= 1'b1;
                count <= COUNT_BITS'(N_CHARGE - 1);
            end
        end else if (count != 0) begin
            count <= count - 1'b1;
        end else if (FAST_EN) begin
            FAST_EN <= 1'b0;
            count <= COUNT_BITS'(N_SETTLE - 1);
        end else begin
            READY <= 1'b1;
        end
    end

endmodule
