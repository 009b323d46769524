// ----------------------------------------------------------------------------
// bias_control_reset_tb.sv  unknown outputs after reset and EN low
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module bias_control_reset_tb;

    // Every input starts unknown, as after power-up. The comparators' outputs
    // are also unknown whenever EN is low, because their bias is off.
    logic en            = 1'bx;
    logic done          = 1'bx;
    logic monitor_up    = 1'bx;
    logic above_ceiling = 1'bx;
    logic at_floor      = 1'bx;
    wire  pump_up;
    wire  pump_down;
    wire  fast;
    wire  ready;

    bias_control dut (.*);

    int samples = 0;
    int unknown = 0;

    // Samples the outputs over 1 us, ten times
    task automatic sample(input string phase);
        logic [3:0] outputs;
        repeat (10) begin
            #100;
            samples++;
            outputs = {pump_up, pump_down, fast, ready};
            foreach (outputs[index])
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
            if ((^outputs) === 1'bx)
                $display("UNKNOWN %0d ns, %s: up %b down %b fast %b ready %b",
                         $time, phase, pump_up, pump_down, fast, ready);
        end
    endtask

    task automatic comparators_unknown();
        {monitor_up, above_ceiling, at_floor} = 3'bxxx;
    endtask

    // Two reversals set both flags, so the clear that follows has work to do
    task automatic run_through_reversals();
        {monitor_up, above_ceiling, at_floor} = 3'b101;
        #1000 done = 1'b1;
        #1000 monitor_up = 1'b0;
        #1000 monitor_up = 1'b1;
        #1000 above_ceiling = 1'b1;
        #1000 above_ceiling = 1'b0;
        sample("running after two reversals");
    endtask

    initial begin
        // EN low at power-up, DONE still unknown
        #10 en = 1'b0;
        sample("EN low after power-up");

        // DONE low with EN unknown
        en = 1'bx;
        done = 1'b0;
        sample("DONE low, EN unknown");

        // EN high while DONE is low
        en = 1'b1;
        sample("EN high before DONE");

        // EN dropped while running
        run_through_reversals();
        en = 1'b0;
        comparators_unknown();
        sample("EN low after running");

        // DONE dropped while running
        en = 1'b1;
        done = 1'b0;
        #1000;
        run_through_reversals();
        done = 1'b0;
        sample("DONE low after running");

        // EN low with DONE still high, then both low
        run_through_reversals();
        en = 1'b0;
        comparators_unknown();
        sample("EN low, DONE high");
        done = 1'b0;
        sample("EN and DONE low");

        $display("reset test: %0d samples of four outputs, %0d unknown bits", samples, unknown);
        $display("unknown_outputs = %0d", unknown);
        $display("bench finished");
        $finish;
    end

endmodule
