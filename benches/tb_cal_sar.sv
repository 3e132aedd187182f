// Self-checking testbench of cal_sar against a reference model of the search.
`timescale 1ns/1ps

module tb_cal_sar;

    localparam real PERIOD = 40.0;
    localparam real SETTLE = 0.001;

    // reference sequence, in clock edges after reset release
    localparam int SYNC_EDGES = 2;
    localparam int SEARCH_EDGE = 18;
    localparam int STEP_CYCLES = 10;
    localparam int STEPS = 4;
    localparam int READY_EDGE = SEARCH_EDGE + STEPS * STEP_CYCLES;

    // phase of one step, by cycle
    localparam int AZ_FIRST = 2;
    localparam int AZ_LAST = 3;
    localparam int LEAD_FIRST = 5;
    localparam int LATCH_CYCLE = 9;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        sel_lead = 1'b0;
    logic        decision = 1'b0;
    logic        lag_on, lead_on, half, az, latch, ready;
    logic [14:0] t;

    bit clock_running = 1'b1;
    bit reset_seen = 1'b0;
    bit model_on = 1'b0;
    int failures = 0;
    int edges_since_release = 0;
    real lag_level = 0.0;
    real az_fell_at = -1.0e9;
    bit decision_seen [STEPS][2];

    cal_sar dut (.*);

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("LOGIC FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic int thermometer(input logic [14:0] lines);
        int count = 0;
        for (int k = 0; k < 15; k++) count += lines[k];
        return count;
    endfunction

    function automatic logic [14:0] thermometer_lines(input int code);
        return 15'((32'h1 << code) - 1);
    endfunction

    // comparator model, settled a few ns after the latch opens
    function automatic real lead_level();
        return real'(thermometer(t)) + (half ? 0.5 : 0.0);
    endfunction

    always @(posedge latch) begin
        #5 decision = lead_level() > lag_level;
    end

    // Reference model of the search. The lead is louder when the trial code exceeds the lag
    // level, and then the trial bit is cleared.
    function automatic int model_code(input real level, input int steps);
        int code = 0;
        for (int step = 0; step < steps; step++) begin
            int trial = code | (8 >> step);
            if (!(real'(trial) > level)) code = trial;
        end
        return code;
    endfunction

    task automatic expect_bit(input string when, input string name, input logic actual,
                              input logic expected);
        if ($isunknown(actual)) fail($sformatf("%s is unknown %s", name, when));
        else if (actual !== expected)
            fail($sformatf("%s is %b %s, the model gives %b", name, actual, when, expected));
    endtask

    // every output against the model, n edges after reset release
    task automatic check_model(input string when, input int n);
        bit searching = n >= SEARCH_EDGE && n < READY_EDGE;
        bit done = n >= READY_EDGE;
        int step = searching ? (n - SEARCH_EDGE) / STEP_CYCLES : 0;
        int cycle = searching ? (n - SEARCH_EDGE) % STEP_CYCLES : 0;
        int code = model_code(lag_level, done ? STEPS : step);
        int shown = done ? code : code | (8 >> step);
        logic lead = done ? sel_lead : searching && cycle >= LEAD_FIRST;
        logic [14:0] lines = thermometer_lines(shown);
        logic zeroing = searching ? cycle <= AZ_LAST && (cycle >= AZ_FIRST || step == 0)
                                  : !done && n > SYNC_EDGES;

        expect_bit(when, "lag_on", lag_on, !lead);
        expect_bit(when, "lead_on", lead_on, lead);
        expect_bit(when, "az", az, zeroing);
        expect_bit(when, "latch", latch, searching && cycle == LATCH_CYCLE);
        expect_bit(when, "half", half, done);
        expect_bit(when, "ready", ready, done);
        for (int k = 0; k < 15; k++)
            expect_bit(when, $sformatf("t[%0d]", k), t[k], lines[k]);
    endtask

    always @(posedge clk) if (rst_n) edges_since_release++;

    // Sample mid-cycle, so the order of events at the clock edge does not matter.
    always @(negedge clk) begin
        if (model_on)
            check_model($sformatf("%0d edges after release", edges_since_release),
                        edges_since_release);
    end

    // outputs are never unknown once reset has been applied
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(lag_on, lead_on, t, half, az, latch, ready) begin
        #SETTLE;
        if (reset_seen) begin
            if ($isunknown(lag_on)) fail("lag_on is unknown");
            if ($isunknown(lead_on)) fail("lead_on is unknown");
            if ($isunknown(t)) fail($sformatf("t is unknown: %b", t));
            if ($isunknown(half)) fail("half is unknown");
            if ($isunknown(az)) fail("az is unknown");
            if ($isunknown(latch)) fail("latch is unknown");
            if ($isunknown(ready)) fail("ready is unknown");
        end
    end

    // exactly one state is on
    always @(lag_on, lead_on) begin
        #SETTLE;
        if (reset_seen && lag_on === lead_on) fail("lag_on and lead_on are equal");
    end

    // Auto-zero opens at least one cycle before every change of state outside reset. The
    // check runs after the time step has settled, so a fall of az on the same edge counts as
    // zero whichever of the two updates first.
    task automatic check_az_lead(input real changed_at, input logic released);
        #SETTLE;
        if (released === 1'b1) begin
            if (az !== 1'b0) fail("state changed while az was high");
            else if (changed_at - az_fell_at < PERIOD - SETTLE)
                fail($sformatf("state changed %0.3f ns after az opened", changed_at - az_fell_at));
        end
    endtask

    always @(negedge az) az_fell_at = $realtime;
    always @(lag_on, lead_on) begin
        fork
            check_az_lead($realtime, rst_n);
        join_none
    end

    // latch only in the lead state, auto-zero only in the lag state
    always @(posedge latch) begin
        #SETTLE;
        if (!lead_on || az) fail("latch outside the lead state");
    end
    always @(posedge az) begin
        #SETTLE;
        if (!lag_on || latch) fail("auto-zero outside the lag state");
    end

    // thermometer lines
    always @(t) begin
        #SETTLE;
        if (reset_seen && t !== thermometer_lines(thermometer(t)))
            fail($sformatf("t = %b is not a thermometer code", t));
    end

    task automatic enter_reset();
        model_on = 1'b0;
        rst_n = 1'b0;
    endtask

    task automatic release_reset();
        edges_since_release = 0;
        model_on = 1'b1;
        rst_n = 1'b1;
    endtask

    task automatic calibrate(input real level, input int expected);
        int code = 0;
        lag_level = level;
        enter_reset();
        sel_lead = 1'b0;
        #(3 * PERIOD + 7);
        check_model("in reset", 0);
        release_reset();
        wait (ready);
        #1;
        if (edges_since_release != READY_EDGE)
            fail($sformatf("ready after %0d edges, not %0d", edges_since_release, READY_EDGE));
        if (thermometer(t) != expected)
            fail($sformatf("lag at %0.2f steps held code %0d, not %0d", level,
                           thermometer(t), expected));

        // the code holds whatever the comparator says later
        repeat (30) @(posedge clk) decision = ~decision;

        for (int step = 0; step < STEPS; step++) begin
            int trial = code | (8 >> step);
            bit louder = real'(trial) > level;
            decision_seen[step][louder] = 1'b1;
            if (!louder) code = trial;
        end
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
        #1 enter_reset();

        // A level is in raw steps of lead gain, and code k held gives k + 0.5. Every code is
        // the target once with the lag below the half step and once above it.
        for (int code = 0; code < 16; code++) begin
            calibrate(code + 0.25, code);
            calibrate(code + 0.75, code);
        end
        calibrate(-1.0, 0);
        calibrate(16.0, 15);
        for (int step = 0; step < STEPS; step++)
            for (int value = 0; value < 2; value++)
                if (!decision_seen[step][value])
                    fail($sformatf("step %0d never saw decision %0d", step, value));

        select_without_clock(1'b0);
        select_without_clock(1'b1);

        // reset in the middle of a search
        lag_level = 5.3;
        enter_reset();
        #(2 * PERIOD);
        release_reset();
        #(30 * PERIOD + 3);
        enter_reset();
        #1;
        check_model("1 ns into a reset during the search", 0);
        calibrate(5.3, 5);

        $display("logic bench done: %0d failures", failures);
        $finish;
    end

    initial begin
        #(400_000);
        fail("time-out");
        $display("logic bench done: %0d failures", failures);
        $finish;
    end

endmodule
