`timescale 1ns / 1ps

module lna_wake_reset_tb;

    localparam realtime PERIOD = 31.25;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b1;

    logic BIAS_EN, FAST_EN, READY;

    lna_wake dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(BIAS_EN), .FAST_EN(FAST_EN), .READY(READY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    string start_name;
    int unknown_before_reset = 0;
    int unknown_outputs = 0;
    bit [2:0] flagged;
    bit sampling = 1'b0;

    function automatic int count_unknown();
        return int'($isunknown(BIAS_EN)) + int'($isunknown(FAST_EN)) + int'($isunknown(READY));
    endfunction

    // each output counts once for each start
    function automatic void sample();
        logic [2:0] outputs;
        string names [3] = '{"READY", "FAST_EN", "BIAS_EN"};
        outputs = {BIAS_EN, FAST_EN, READY};
        for (int index = 0; index < 3; index++) begin
            if ($isunknown(outputs[index]) && !flagged[index]) begin
                flagged[index] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns, %s: %s reads %b after reset",
                         $realtime, start_name, names[index], outputs[index]);
            end
        end
    endfunction

    always @(posedge CLK) if (sampling) #0.001 sample();
    always @(EN or RST_N) if (sampling) #0.001 sample();

    // forced between clock edges with both inputs high, so nothing but the reset can clear them
    task automatic force_unknown();
        @(negedge CLK);
        sampling = 1'b0;
        flagged = '0;
        RST_N = 1'b1;
        EN = 1'b1;
        force dut.sync = 'x;
        force dut.count = 'x;
        force dut.BIAS_EN = 1'bx;
        force dut.FAST_EN = 1'bx;
        force dut.READY = 1'bx;
        #1;
        release dut.sync;
        release dut.count;
        release dut.BIAS_EN;
        release dut.FAST_EN;
        release dut.READY;
        #1;
    endtask

    task automatic apply_reset();
        sampling = 1'b1;
        RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #(0.4 * PERIOD);
    endtask

    initial begin
        // released with EN low, from the unknown start of Icarus, then woken
        #1;
        start_name = "released with EN low";
        unknown_before_reset += count_unknown();
        apply_reset();
        EN = 1'b0;
        #(PERIOD);
        RST_N = 1'b1;
        repeat (10) @(posedge CLK);
        #(0.3 * PERIOD);
        EN = 1'b1;
        repeat (200) @(posedge CLK);

        // released with EN high, from registers forced unknown
        force_unknown();
        start_name = "released with EN high";
        unknown_before_reset += count_unknown();
        apply_reset();
        RST_N = 1'b1;
        repeat (200) @(posedge CLK);

        #1;
        // three outputs at each of the two starts
        $display("unknown_before_reset = %0d", unknown_before_reset);
        if (unknown_before_reset != 6)
            $fatal(1, "the outputs did not start unknown, so the reset test proves nothing");
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
