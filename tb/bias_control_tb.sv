// ----------------------------------------------------------------------------
// bias_control_tb.sv  bias_control in a behavioural model of the loop
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module bias_control_tb;

    // ---- loop model constants -------------------------------------------------
    localparam real FLOOR_MV       = 8.0;       // driver at its minimum-current clamp
    localparam real CEILING_MV     = 465.0;
    localparam real HYSTERESIS_MV  = 0.6;
    localparam real FAST_MV_PER_NS = 0.4e-3;    // 4 nA into the hold capacitor
    localparam real SLOW_MV_PER_NS = 0.1e-3;    // 1 nA
    localparam time STEP           = 100;
    localparam time DECISION_DELAY = 4000;      // comparator at 5 mV overdrive
    localparam time DONE_DELAY     = 150_000;   // start-up delay after EN
    localparam time GLITCH_SPAN    = 100_000;   // transimpedance stage settling
    localparam time GLITCH_PERIOD  = 7_000;
    localparam int  MAX_REPORTS    = 20;

    // ---- device under test ----------------------------------------------------
    // EN and DONE are unknown until their own domains settle after power-up.
    logic en = 1'bx;
    logic done = 1'bx;
    wire  monitor_up;
    logic above_ceiling = 1'b0;
    wire  at_floor;
    wire  pump_up;
    wire  pump_down;
    wire  fast;
    wire  ready;

    bias_control dut (.*);

    // ---- well and driver ------------------------------------------------------
    // VNW is in mV above VDD. EN low closes the zero-bias switch, and the driver
    // never takes the well below its floor.
    real vnw_mv  = 0.0;
    real null_mv = 300.0;

    always #STEP begin
        if (!en)
            vnw_mv = 0.0;
        else if (done) begin
            if (pump_up === 1'b1)
                vnw_mv = vnw_mv + STEP * (fast === 1'b1 ? FAST_MV_PER_NS : SLOW_MV_PER_NS);
            if (pump_down === 1'b1)
                vnw_mv = vnw_mv - STEP * (fast === 1'b1 ? FAST_MV_PER_NS : SLOW_MV_PER_NS);
            if (vnw_mv < FLOOR_MV)
                vnw_mv = FLOOR_MV;
        end
    end

    assign at_floor = (vnw_mv <= FLOOR_MV + 0.01);

    // ---- comparators ----------------------------------------------------------
    // Both decide with hysteresis and act one comparator delay later. While the
    // stage settles after EN the monitor output toggles (start-up glitches).
    logic monitor_wants = 1'b1;
    logic ceiling_wants = 1'b0;
    logic monitor_late  = 1'b1;
    logic glitching     = 1'b0;
    logic glitch_level  = 1'b0;

    always #STEP begin
        if (vnw_mv < null_mv - HYSTERESIS_MV / 2)
            monitor_wants = 1'b1;
        else if (vnw_mv > null_mv + HYSTERESIS_MV / 2)
            monitor_wants = 1'b0;
        if (vnw_mv > CEILING_MV + HYSTERESIS_MV / 2)
            ceiling_wants = 1'b1;
        else if (vnw_mv < CEILING_MV - HYSTERESIS_MV / 2)
            ceiling_wants = 1'b0;
        monitor_late  <= #DECISION_DELAY monitor_wants;
        above_ceiling <= #DECISION_DELAY ceiling_wants;
    end

    assign monitor_up = glitching ? glitch_level : monitor_late;

    // ---- EN and start-up done -------------------------------------------------
    task automatic enable();
        en = 1'b1;
        glitching = 1'b1;
        repeat (2 * GLITCH_SPAN / GLITCH_PERIOD) begin
            #(GLITCH_PERIOD / 2) glitch_level = ~glitch_level;
        end
        glitching = 1'b0;
        #(DONE_DELAY - (2 * GLITCH_SPAN / GLITCH_PERIOD) * (GLITCH_PERIOD / 2));
        done = 1'b1;
    endtask

    task automatic disable_loop();
        en = 1'b0;
        done = 1'b0;
    endtask

    // ---- reference of the logic -----------------------------------------------
    // The expected outputs follow from the inputs and from the direction edges
    // seen since run rose.
    wire  run_ref       = en & done;
    wire  direction_ref = monitor_up & ~above_ceiling;
    logic fell_ref = 1'b0;
    logic rose_ref = 1'b0;

    always @(negedge direction_ref) if (run_ref === 1'b1) fell_ref = 1'b1;
    always @(posedge direction_ref) if (run_ref === 1'b1) rose_ref = 1'b1;

    always @(run_ref) begin
        fell_ref = 1'b0;
        rose_ref = 1'b0;
    end

    // ---- checks ---------------------------------------------------------------
    int checks = 0;
    int failures = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("FAIL %0d ns: %s (en %b done %b monitor_up %b above_ceiling %b at_floor %b -> up %b down %b fast %b ready %b, VNW %0.1f mV)",
                         $time, what, en, done, monitor_up, above_ceiling, at_floor,
                         pump_up, pump_down, fast, ready, vnw_mv);
        end
    endtask

    // Every step, sampled between the model's updates, once EN is known
    initial begin
        #10 {en, done} = 2'b00;
        #(STEP / 2 - 10);
        forever begin
            check((^{pump_up, pump_down, fast, ready}) !== 1'bx, "outputs known");
            check(!(pump_up && pump_down), "pump never steered both ways");
            if (!run_ref)
                check(!pump_up && !pump_down && fast && !ready, "idle and cleared while EN or DONE is low");
            else begin
                check(pump_up === direction_ref && pump_down === !direction_ref, "pump follows the direction");
                check(fast === !(fell_ref && rose_ref), "slow gear exactly after both reversals");
                check(ready === ((fell_ref && rose_ref) || (at_floor && !direction_ref)),
                      "READY after both reversals or at the floor going down");
            end
            check(vnw_mv >= 0.0 && vnw_mv <= 500.0, "well inside VDD to VDD + 500 mV");
            #STEP;
        end
    end

    // ---- scenario helpers -----------------------------------------------------
    int  reversals = 0;
    real peak_mv = 0.0;

    always @(posedge run_ref) begin
        reversals = 0;
        peak_mv = 0.0;
    end

    always @(direction_ref) if (run_ref === 1'b1) reversals++;

    always #STEP if (run_ref === 1'b1 && vnw_mv > peak_mv) peak_mv = vnw_mv;

    task automatic wait_for_ready(input time limit, input string where);
        time start;
        start = $time;
        while (ready !== 1'b1 && $time - start < limit) #STEP;
        check(ready === 1'b1, {"READY rises: ", where});
    endtask

    task automatic start_and_check(input string where);
        enable();
        #(STEP / 2);
        check(pump_up === 1'b1 && fast === 1'b1 && ready === 1'b0,
              {"starts up in fast gear with READY low at the floor: ", where});
    endtask

    // ---- scenarios ------------------------------------------------------------
    initial begin
        // power-up with EN low
        #20_000;
        check(!pump_up && !pump_down && fast && !ready, "idle after power-up with EN low");

        // monitor decides: climb, two reversals, hold
        null_mv = 300.0;
        start_and_check("null at 300 mV");
        #500_000;
        check(pump_up === 1'b1 && ready === 1'b0 && fast === 1'b1, "still climbing in fast gear");
        wait_for_ready(1_500_000, "null at 300 mV");
        check(fast === 1'b0 && reversals == 2, "slow gear after the second reversal");
        #500_000;
        check(reversals > 4, "limit cycle about the null");
        check(vnw_mv > null_mv - 3.0 && vnw_mv < null_mv + 3.0, "holds within 3 mV of the null");

        // EN dropped while settled, then raised again
        disable_loop();
        #1;
        check(!pump_up && !pump_down && fast && !ready, "cleared at once when EN falls");
        #50_000;
        start_and_check("EN raised again");
        wait_for_ready(1_500_000, "EN raised again");
        #300_000;
        check(vnw_mv > null_mv - 3.0 && vnw_mv < null_mv + 3.0, "holds the null again");

        // EN dropped during the climb
        disable_loop();
        #50_000;
        start_and_check("before an EN drop in the climb");
        #200_000;
        disable_loop();
        #1;
        check(!pump_up && !pump_down && fast && !ready, "cleared at once when EN falls in the climb");
        #50_000;

        // no crossing in the range: the ceiling overrides the monitor
        null_mv = 495.0;
        start_and_check("null above the ceiling");
        wait_for_ready(2_000_000, "ceiling");
        #500_000;
        check(monitor_up === 1'b1, "monitor still asks for more bias at the ceiling");
        check(peak_mv > CEILING_MV - 3.0 && peak_mv < CEILING_MV + 5.0, "held at the ceiling");
        check(fast === 1'b0 && ready === 1'b1, "slow gear and READY at the ceiling");
        disable_loop();
        #50_000;

        // no crossing in the range: the driver rests at its floor
        null_mv = -40.0;
        enable();
        #(DECISION_DELAY + 2 * STEP);
        check(pump_down === 1'b1 && ready === 1'b1 && fast === 1'b1,
              "down in fast gear with READY at the floor");
        #300_000;
        check(reversals == 0 && at_floor === 1'b1 && ready === 1'b1, "rests at the floor");

        // the null then rises into the range: reversals in the other order
        null_mv = 60.0;
        #(DECISION_DELAY + 2 * STEP);
        check(pump_up === 1'b1 && ready === 1'b0, "leaves the floor when the null rises");
        wait_for_ready(1_000_000, "null risen to 60 mV");
        check(fast === 1'b0 && reversals == 2, "slow gear after a rise and a fall");
        #300_000;
        check(vnw_mv > null_mv - 3.0 && vnw_mv < null_mv + 3.0, "holds the risen null");
        disable_loop();
        #50_000;

        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

endmodule
