// Gain calibration of the GWAPS bit by successive approximation.
// After reset and a settling wait, each step compares the detector level of the lag state with
// the lead state at a trial code, most significant bit first, and clears the trial bit when the
// lead state is louder. The comparator is auto-zeroed through the wait as well. The code is then
// held, the half-step cell is switched on and ready is raised. From then on the state follows
// sel_lead without the clock, so clk may be stopped.
`timescale 1ns/1ps

module cal_sar (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sel_lead,
    input  logic        decision,
    output logic        lag_on,
    output logic        lead_on,
    output logic [14:0] t,
    output logic        half,
    output logic        az,
    output logic        latch,
    output logic        ready
);

    localparam int WAIT_CYCLES = 16;

    // phase of one step, by cycle
    // Auto-zero opens four cycles after the change to lag and the latch fires four cycles after
    // the change to lead, so the detector's swing at a change of state has decayed alike in
    // both levels.
    localparam int AZ_FIRST    = 2;
    localparam int AZ_OPEN     = 4;
    localparam int LEAD_FIRST  = 5;
    localparam int LATCH_CYCLE = 9;

    logic [1:0] rst_sync;
    logic       rst_n_core;

    logic [4:0] wait_count, wait_next;
    logic [3:0] step_cycle, cycle_next;
    logic [1:0] bit_index, bit_next;
    logic       searching, searching_next;
    logic       ready_next;
    logic [3:0] code, code_next;
    logic [3:0] trial;
    logic       search_lead;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_n_core = rst_sync[1];

    assign trial = code | (4'b1000 >> bit_index);

    // next state
    always_comb begin
        wait_next      = wait_count;
        cycle_next     = step_cycle;
        bit_next       = bit_index;
        searching_next = searching;
        ready_next     = ready;
        code_next      = code;
        if (!searching && !ready) begin
            if (wait_count == 5'(WAIT_CYCLES - 1)) searching_next = 1'b1;
            else                                   wait_next = wait_count + 5'd1;
        end else if (searching) begin
            if (step_cycle == 4'(LATCH_CYCLE)) begin
                // the lead state was louder: drop the trial bit
                code_next  = decision ? code : trial;
                cycle_next = 4'd0;
                if (bit_index == 2'd3) begin
                    searching_next = 1'b0;
                    ready_next     = 1'b1;
                end else begin
                    bit_next = bit_index + 2'd1;
                end
            end else begin
                cycle_next = step_cycle + 4'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n_core) begin
        if (!rst_n_core) begin
            wait_count <= 5'd0;
            step_cycle <= 4'd0;
            bit_index  <= 2'd0;
            searching  <= 1'b0;
            ready      <= 1'b0;
            code       <= 4'd0;
        end else begin
            wait_count <= wait_next;
            step_cycle <= cycle_next;
            bit_index  <= bit_next;
            searching  <= searching_next;
            ready      <= ready_next;
            code       <= code_next;
        end
    end

    // Analog controls are decoded from the next state and registered, so they change
    // exactly on the clock edge and never glitch.
    always_ff @(posedge clk or negedge rst_n_core) begin
        if (!rst_n_core) begin
            search_lead <= 1'b0;
            az          <= 1'b0;
            latch       <= 1'b0;
        end else begin
            search_lead <= searching_next && cycle_next >= 4'(LEAD_FIRST);
            // The first auto-zero runs from the wait on. Its input capacitors come up from
            // power-up far from the preamp's operating point, and two cycles leave the detector
            // still recovering from the charge that closing the loop puts on it.
            az          <= !ready_next && cycle_next < 4'(AZ_OPEN)
                           && (cycle_next >= 4'(AZ_FIRST) || bit_next == 2'd0);
            latch       <= searching_next && cycle_next == 4'(LATCH_CYCLE);
        end
    end

    // state select, unclocked once ready
    assign lead_on = ready ? sel_lead  : search_lead;
    assign lag_on  = ready ? !sel_lead : !search_lead;

    // thermometer decode of the trial or held code
    logic [3:0] shown;
    assign shown = ready ? code : trial;
    always_comb begin
        for (int k = 0; k < 15; k++) t[k] = shown > 4'(k);
    end

    assign half = ready;

endmodule
