// Self-checking bench of cal_sar around a behavioural model of the analog path.
// The model gives the lead state a level of one step per code (plus half a step with the half
// cell on) and the lag state a fixed level; the comparator says 1 when the lead is louder.
`timescale 1ns/1ps

module tb_cal_sar;

    localparam real PERIOD = 40.0;
    localparam int READY_EDGE = 58;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        sel_lead = 1'b0;
    logic        decision = 1'b0;
    logic        lag_on, lead_on, half, az, latch, ready;
    logic [14:0] t;

    bit clock_running = 1'b1;
    int failures = 0;
    int edges_since_release = 0;
    real lag_level = 0.0;
    real az_fell_at = -1.0;
    bit reset_seen = 1'b0;
    logic az_before = 1'b0;

    cal_sar dut (.*);

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    function automatic int thermometer(input logic [14:0] lines);
        int count = 0;
        for (int k = 0; k < 15; k++) count += lines[k];
        return count;
    endfunction

    function automatic real lead_level();
        return real'(thermometer(t)) + (half ? 0.5 : 0.0);
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("LOGIC FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // comparator model, settled a few ns after the latch opens
    always @(posedge latch) begin
        #5 decision = lead_level() > lag_level;
    end

    // outputs are never unknown once reset has been applied
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(lag_on, lead_on, t, half, az, latch, ready) begin
        #0.001;
        if (reset_seen && $isunknown({lag_on, lead_on, t, half, az, latch, ready}))
            fail($sformatf("an output is unknown: %b %b %b %b %b %b %b", lag_on, lead_on, t, half, az, latch, ready));
    end

    // exactly one state is on
    always @(lag_on, lead_on) begin
        #0.001;
        if (reset_seen && lag_on === lead_on) fail("lag_on and lead_on are equal");
    end

    // auto-zero opens at least one cycle before the state changes
    always @(az) begin
        if (az_before === 1'b1 && az === 1'b0) az_fell_at = $realtime;
        az_before = az;
    end
    always @(lag_on, lead_on) begin
        if (!ready && az_fell_at >= 0.0 && $realtime - az_fell_at < PERIOD - 0.001)
            fail($sformatf("state changed %0.1f ns after az opened", $realtime - az_fell_at));
        az_fell_at = -1.0;
    end

    // latch only in the lead state, and never with az
    always @(posedge latch) if (!lead_on || az) fail("latch outside the lead state");
    always @(posedge az) if (!lag_on) fail("auto-zero outside the lag state");

    // thermometer lines
    always @(t) begin
        #0.001;
        if (reset_seen && t !== ((15'h7fff >> (15 - thermometer(t)))))
            fail($sformatf("t = %b is not a thermometer code", t));
    end

    always @(posedge clk) if (rst_n) edges_since_release++;

    task automatic calibrate(input real level, input int expected);
        lag_level = level;
        rst_n = 1'b0;
        sel_lead = 1'b0;
        #(3 * PERIOD + 7);
        if (ready || half || az || latch || !lag_on) fail("reset state is wrong");
        edges_since_release = 0;
        rst_n = 1'b1;
        wait (ready);
        #1;
        if (edges_since_release != READY_EDGE)
            fail($sformatf("ready after %0d edges, not %0d", edges_since_release, READY_EDGE));
        if (thermometer(t) != expected)
            fail($sformatf("lag at %0.2f steps held code %0d, not %0d", level,
                           thermometer(t), expected));
        if (!half) fail("half cell is off after ready");
        if (!lag_on) fail("state is not lag after ready with sel_lead low");
        // the code holds whatever the comparator says later
        repeat (30) @(posedge clk) decision = ~decision;
        if (thermometer(t) != expected) fail("code moved after ready");
    endtask

    // after ready the state follows sel_lead with the clock stopped high and low
    task automatic select_without_clock(input logic level);
        @(posedge clk);
        if (level == 1'b0) @(negedge clk);
        clock_running = 1'b0;
        #(PERIOD / 4);
        if (clk !== level) fail("clock did not stop at the level asked");
        sel_lead = 1'b1;
        #2;
        if (!lead_on || lag_on) fail($sformatf("sel_lead high not followed, clk held at %b", level));
        sel_lead = 1'b0;
        #2;
        if (lead_on || !lag_on) fail($sformatf("sel_lead low not followed, clk held at %b", level));
        clock_running = 1'b1;
        #(PERIOD);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        // a level is raw steps of lead gain; code k held gives k + 0.5
        calibrate(3.2, 3);
        calibrate(8.9, 8);
        calibrate(8.5 + 0.9, 9);
        calibrate(14.7, 14);
        calibrate(16.0, 15);
        calibrate(-1.0, 0);
        calibrate(0.5, 0);
        select_without_clock(1'b0);
        select_without_clock(1'b1);

        // reset in the middle of a search
        lag_level = 5.3;
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(30 * PERIOD + 3);
        rst_n = 1'b0;
        #1;
        if (ready || az || latch || half || !lag_on) fail("asynchronous reset did not clear");
        calibrate(5.3, 5);

        $display("logic bench done: %0d failures", failures);
        $finish;
    end

    initial begin
        #(200_000);
        fail("time-out");
        $display("logic bench done: %0d failures", failures);
        $finish;
    end

endmodule
