`timescale 1ns / 1ps

module lna_wake_tb;

    localparam realtime PERIOD = 31.25;
    localparam realtime READY_LIMIT = 5000.0;
    localparam realtime TIME_LIMIT = 1000000.0;
    localparam int WAIT_CYCLES = 200;

    localparam logic [2:0] SLEEP = 3'b000;
    localparam logic [2:0] CHARGE = 3'b110;
    localparam logic [2:0] SETTLE = 3'b100;
    localparam logic [2:0] ON = 3'b101;

    // BIAS_EN rising to RFOUT within 5 mV on the extracted core: the wake bench at the five
    // corners and the slowest crossing (sf_hot_low, sf at 1.14 V and 85 C) of make crossings,
    // both run on 2026-12-23
    string corner_names [6] = '{"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot", "sf_hot_low"};
    realtime settle_ns [6] = '{1690.0, 1650.0, 1430.0, 2220.0, 1670.0, 2540.0};

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b1;
    logic clock_on = 1'b1;

    logic BIAS_EN, FAST_EN, READY;
    logic [2:0] outputs, expected;
    assign outputs = {BIAS_EN, FAST_EN, READY};

    lna_wake dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(BIAS_EN), .FAST_EN(FAST_EN), .READY(READY)
    );

    wake_reference reference (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(expected[2]), .FAST_EN(expected[1]), .READY(expected[0])
    );

    // shortest counts (a one-bit counter) and a settle longer than the charge
    logic [2:0] short_outputs, short_expected, long_outputs, long_expected;

    lna_wake #(.N_CHARGE(1), .N_SETTLE(1)) dut_short (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(short_outputs[2]), .FAST_EN(short_outputs[1]), .READY(short_outputs[0])
    );

    wake_reference #(.N_CHARGE(1), .N_SETTLE(1)) reference_short (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(short_expected[2]), .FAST_EN(short_expected[1]), .READY(short_expected[0])
    );

    lna_wake #(.N_CHARGE(2), .N_SETTLE(8)) dut_long (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(long_outputs[2]), .FAST_EN(long_outputs[1]), .READY(long_outputs[0])
    );

    wake_reference #(.N_CHARGE(2), .N_SETTLE(8)) reference_long (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(long_expected[2]), .FAST_EN(long_expected[1]), .READY(long_expected[0])
    );

    // clock, held low while stopped
    always #(PERIOD / 2) CLK = clock_on ? ~CLK : 1'b0;

    // analog settling
    realtime settle_time;
    realtime woke_at = -1.0;
    realtime closed_at = -2.0;
    realtime opened_at = -3.0;

    always @(posedge BIAS_EN) woke_at = $realtime;
    always @(posedge FAST_EN) closed_at = $realtime;
    always @(negedge FAST_EN) opened_at = $realtime;

    // RFOUT settles only if the bypass closed with BIAS_EN and stayed closed for settle_time
    function automatic bit rfout_settled();
        realtime closed_for;
        if (BIAS_EN !== 1'b1 || closed_at != woke_at)
            return 1'b0;
        closed_for = (FAST_EN === 1'b1) ? $realtime - woke_at : opened_at - woke_at;
        return closed_for >= settle_time;
    endfunction

    // failures
    string case_name = "start";
    int failures = 0;
    int checks = 0;
    bit checking = 1'b0;
    bit finished = 1'b0;

    function automatic void fail(string message);
        failures++;
        $display("FAIL at %0.3f ns, %s: %s", $realtime, case_name, message);
    endfunction

    task automatic finish_bench();
        if (!finished) begin
            finished = 1'b1;
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    // READY deadline
    realtime released_at = 0.0;
    bit late = 1'b0;

    always @(posedge EN or posedge RST_N) begin
        if (EN === 1'b1 && RST_N === 1'b1) begin
            released_at = $realtime;
            late = 1'b0;
        end
    end

    function automatic void check(string source);
        if (!checking)
            return;
        checks++;

        if (outputs !== expected)
            fail($sformatf("after %s, BIAS_EN FAST_EN READY read %b against %b", source, outputs, expected));
        if (short_outputs !== short_expected)
            fail($sformatf("after %s, counts of 1 and 1 read %b against %b", source, short_outputs, short_expected));
        if (long_outputs !== long_expected)
            fail($sformatf("after %s, counts of 2 and 8 read %b against %b", source, long_outputs, long_expected));

        if (READY === 1'b1 && !rfout_settled())
            fail($sformatf("after %s, READY is high while RFOUT is unsettled", source));

        if (EN === 1'b1 && RST_N === 1'b1 && READY !== 1'b1 && !late
                && $realtime - released_at > READY_LIMIT) begin
            late = 1'b1;
            fail("READY still low 5 us after EN and RST_N rose");
        end
    endfunction

    always @(posedge CLK) #0.001 check("CLK rising");
    always @(EN or RST_N) #0.001 check("an EN or RST_N edge");

    // registered outputs move only on a rising CLK or a falling EN or RST_N
    realtime clock_at = -1.0;
    realtime clear_at = -1.0;

    always @(posedge CLK) clock_at = $realtime;
    always @(negedge EN or negedge RST_N) clear_at = $realtime;

    always @(BIAS_EN or FAST_EN or READY) begin
        if (checking && $realtime != clock_at && $realtime != clear_at)
            fail($sformatf("outputs moved to %b with no CLK rising edge or clear", outputs));
    end

    // stimulus
    task automatic cycles(int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic after_edge(real fraction);
        @(posedge CLK);
        #(fraction * PERIOD);
    endtask

    // bounded by a count, so a stuck sequencer cannot hang the bench
    task automatic wait_state(logic [2:0] state);
        int count = 0;
        while ((outputs !== state || expected !== state) && count < WAIT_CYCLES) begin
            @(posedge CLK);
            #0.001;
            count++;
        end
        if (outputs !== state || expected !== state)
            fail($sformatf("outputs did not reach %b within %0d cycles", state, WAIT_CYCLES));
    endtask

    task automatic sleep();
        after_edge(0.5);
        EN = 1'b0;
        RST_N = 1'b0;
        cycles(2);
        after_edge(0.5);
        RST_N = 1'b1;
        cycles(2);
    endtask

    task automatic wake_to_on(real fraction);
        after_edge(fraction);
        EN = 1'b1;
        wait_state(ON);
        cycles(4);
    endtask

    logic [2:0] states [4] = '{SLEEP, CHARGE, SETTLE, ON};
    string state_names [4] = '{"SLEEP", "CHARGE", "SETTLE", "ON"};
    real phases [5] = '{0.001, 0.25, 0.5, 0.75, 0.999};

    initial begin
        // the first clear is an RST_N edge, because a clear held from time zero leaves the RTL
        // unknown until a clock edge
        settle_time = settle_ns[0];
        #1 RST_N = 1'b0;
        checking = 1'b1;
        cycles(2);

        // nominal wake-up at each corner
        for (int corner = 0; corner < 6; corner++) begin
            case_name = {"wake-up at ", corner_names[corner]};
            settle_time = settle_ns[corner];
            sleep();
            wake_to_on(0.3);
        end

        // the cases below use the slowest settling
        settle_time = settle_ns[5];

        // EN low in each state, then high again
        for (int state = 0; state < 4; state++) begin
            case_name = {"EN low in ", state_names[state]};
            sleep();
            after_edge(0.3);
            EN = 1'b1;
            wait_state(states[state]);
            cycles(1);
            after_edge(0.4);
            EN = 1'b0;
            cycles(3);
            wake_to_on(0.6);
        end

        // RST_N low in each state
        for (int state = 0; state < 4; state++) begin
            case_name = {"RST_N low in ", state_names[state]};
            sleep();
            after_edge(0.3);
            EN = 1'b1;
            wait_state(states[state]);
            cycles(1);
            after_edge(0.4);
            RST_N = 1'b0;
            cycles(3);
            after_edge(0.6);
            RST_N = 1'b1;
            wait_state(ON);
            cycles(4);
        end

        // EN low, then the clock stopped one period later
        for (int state = 0; state < 4; state++) begin
            case_name = {"EN low in ", state_names[state], " with the clock stopped"};
            sleep();
            after_edge(0.3);
            EN = 1'b1;
            wait_state(states[state]);
            cycles(2);
            after_edge(0.5);
            EN = 1'b0;
            #0.001;
            if (outputs !== SLEEP)
                fail($sformatf("outputs read %b with EN low and no CLK edge since", outputs));
            #(PERIOD - 0.001);
            clock_on = 1'b0;
            #2000.0;
            if (outputs !== SLEEP)
                fail($sformatf("outputs read %b with the clock stopped", outputs));
            clock_on = 1'b1;
            cycles(2);
            wake_to_on(0.3);
        end

        // EN pulses shorter than a period, asleep
        case_name = "EN pulse between rising edges";
        sleep();
        after_edge(0.1);
        EN = 1'b1;
        #(0.5 * PERIOD) EN = 1'b0;
        cycles(6);

        case_name = "EN pulse across a rising edge";
        after_edge(0.7);
        EN = 1'b1;
        #(0.5 * PERIOD) EN = 1'b0;
        cycles(6);

        // EN drops shorter than a period, while ON
        case_name = "EN drop between rising edges";
        sleep();
        wake_to_on(0.3);
        after_edge(0.2);
        EN = 1'b0;
        #(0.5 * PERIOD) EN = 1'b1;
        wait_state(ON);
        cycles(4);

        case_name = "EN drop across a rising edge";
        after_edge(0.7);
        EN = 1'b0;
        #(0.5 * PERIOD) EN = 1'b1;
        wait_state(ON);
        cycles(4);

        // EN and RST_N edges at several phases of the clock
        foreach (phases[index]) begin
            case_name = $sformatf("EN rising at %0.3f of a period", phases[index]);
            sleep();
            wake_to_on(phases[index]);

            case_name = $sformatf("EN falling at %0.3f of a period", phases[index]);
            after_edge(phases[index]);
            EN = 1'b0;
            cycles(3);

            case_name = $sformatf("RST_N falling at %0.3f of a period", phases[index]);
            wake_to_on(0.5);
            after_edge(phases[index]);
            RST_N = 1'b0;
            cycles(3);

            case_name = $sformatf("RST_N rising at %0.3f of a period", phases[index]);
            EN = 1'b1;
            cycles(2);
            after_edge(phases[index]);
            RST_N = 1'b1;
            wait_state(ON);
            cycles(4);
        end

        finish_bench();
    end

    initial begin
        #(TIME_LIMIT);
        fail("time limit reached before the last case ended");
        finish_bench();
    end

endmodule
