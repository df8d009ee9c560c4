`timescale 1ns / 1ps

// REFERENCE MODEL
module seq_reference #(
    parameter int PARK_CYCLES = 164,
    parameter int RANGE_LEAD  = 2,
    parameter int WAKE_CYCLES = 164
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic refresh,
    output logic reset,
    output logic range,
    output logic ready
);

    typedef enum {HOLD_LEAD, HOLD_PARK, WAKING, SERVING} step_t;

    step_t      step;
    int         left;             // cycles left in the current step
    int         released_edges;   // edges since rst_n rose, up to the synchroniser depth
    logic [1:0] range_seen;
    logic [1:0] refresh_seen;
    logic       refresh_before;
    logic       refresh_caught;   // an edge not yet taken
    logic       capture_closed;   // in reset, and for one cycle after an edge is taken
    logic       refresh_waiting;  // taken during a park
    logic       taken;

    task automatic advance(input logic wanted, input logic refresh_edge);
        if (refresh_edge) refresh_waiting = 1'b1;

        case (step)
            HOLD_LEAD: begin
                left = left - 1;
                if (left == 0) begin
                    range = !range;
                    step  = HOLD_PARK;
                    left  = PARK_CYCLES;
                end
            end

            HOLD_PARK: begin
                left = left - 1;
                if (left == 0) begin
                    reset = 1'b0;
                    step  = WAKING;
                    left  = WAKE_CYCLES;
                end
            end

            // a range park serves a waiting refresh as well
            default: begin
                if (wanted != range) begin
                    reset           = 1'b1;
                    ready           = 1'b0;
                    step            = HOLD_LEAD;
                    left            = RANGE_LEAD;
                    refresh_waiting = 1'b0;
                end else if (refresh_waiting) begin
                    reset           = 1'b1;
                    ready           = 1'b0;
                    step            = HOLD_PARK;
                    left            = PARK_CYCLES;
                    refresh_waiting = 1'b0;
                end else if (step == WAKING) begin
                    left = left - 1;
                    if (left == 0) begin
                        ready = 1'b1;
                        step  = SERVING;
                    end
                end
            end
        endcase
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            released_edges  = 0;
            range_seen      = 2'b00;
            refresh_seen    = 2'b00;
            refresh_before  = 1'b0;
            refresh_caught  = 1'b0;
            capture_closed  = 1'b1;
            refresh_waiting = 1'b0;
            step            = HOLD_PARK;
            left            = PARK_CYCLES;
            reset           = 1'b1;
            range           = 1'b0;
            ready           = 1'b0;
        end else if (released_edges < 2) begin
            released_edges = released_edges + 1;
            capture_closed = (released_edges < 2);
        end else begin
            capture_closed = 1'b0;
            taken          = refresh_seen[1] && !refresh_before;
            advance(range_seen[1], taken);
            refresh_before = refresh_seen[1];
            range_seen     = {range_seen[0], range_req};
            refresh_seen   = {refresh_seen[0], refresh_caught};
            if (taken) begin
                refresh_caught = 1'b0;
                capture_closed = 1'b1;
            end
        end
    end

    // Every rising edge counts, however short the pulse, unless capture is closed.
    always @(posedge refresh) if (rst_n === 1'b1 && capture_closed === 1'b0) refresh_caught = 1'b1;

endmodule

// DESIGN AGAINST MODEL
module seq_check #(
    parameter     NAME        = "seq",
    parameter int PARK_CYCLES = 164,
    parameter int RANGE_LEAD  = 2,
    parameter int WAKE_CYCLES = 164
) (
    input logic clk,
    input logic rst_n,
    input logic range_req,
    input logic refresh
);

    logic reset, range, ready;
    logic model_reset, model_range, model_ready;

    int reset_rise_edge, reset_fall_edge, range_edge, ready_rise_edge, ready_fall_edge;
    int range_changes, parks;
    bit mismatch, unknown;

    dattap_seq #(
        .PARK_CYCLES(PARK_CYCLES),
        .RANGE_LEAD (RANGE_LEAD),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_req(range_req),
        .refresh  (refresh),
        .reset    (reset),
        .range    (range),
        .ready    (ready)
    );

    seq_reference #(
        .PARK_CYCLES(PARK_CYCLES),
        .RANGE_LEAD (RANGE_LEAD),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) model (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_req(range_req),
        .refresh  (refresh),
        .reset    (model_reset),
        .range    (model_range),
        .ready    (model_ready)
    );

    // EDGE STAMPS
    always @(posedge reset) begin
        reset_rise_edge = dattap_seq_tb.cycle;
        parks = parks + 1;
    end

    always @(negedge reset) reset_fall_edge = dattap_seq_tb.cycle;
    always @(posedge ready) ready_rise_edge = dattap_seq_tb.cycle;
    always @(negedge ready) ready_fall_edge = dattap_seq_tb.cycle;

    always @(range) begin
        range_edge = dattap_seq_tb.cycle;
        if (rst_n === 1'b1) range_changes = range_changes + 1;
        if (dattap_seq_tb.armed && rst_n === 1'b1 && reset !== 1'b1)
            dattap_seq_tb.fail($sformatf("%s: range moved to %b while reset was %b", NAME, range, reset));
    end

    // X AND Z
    // Icarus 13 can return 1 from $isunknown on a concatenation of defined bits, so the reduction is used.
    function automatic bit undefined(input logic [2:0] value);
        return (^value) === 1'bx;
    endfunction

    always @(reset or range or ready) begin
        if (dattap_seq_tb.armed && undefined({reset, range, ready}) && !unknown) begin
            unknown = 1'b1;
            dattap_seq_tb.fail($sformatf("%s: outputs reset, range, ready = %b%b%b", NAME, reset, range, ready));
        end else if (!undefined({reset, range, ready})) begin
            unknown = 1'b0;
        end
    end

    // CYCLE COMPARE
    task automatic compare(input string when);
        if ({reset, range, ready} !== {model_reset, model_range, model_ready}) begin
            if (!mismatch)
                dattap_seq_tb.fail($sformatf("%s: %s: reset, range, ready = %b%b%b, model %b%b%b", NAME, when,
                                             reset, range, ready, model_reset, model_range, model_ready));
            mismatch = 1'b1;
        end else begin
            mismatch = 1'b0;
        end

        if (ready === 1'b1 && reset !== 1'b0)
            dattap_seq_tb.fail($sformatf("%s: %s: ready high with reset %b", NAME, when, reset));
    endtask

    always @(negedge clk) if (dattap_seq_tb.armed) compare("cycle");

    // EXPECTED SEQUENCES
    task automatic expect_edge(input string what, input int seen, input int wanted);
        if (seen != wanted)
            dattap_seq_tb.fail($sformatf("%s: %s at edge %0d, expected %0d", NAME, what, seen, wanted));
    endtask

    task automatic expect_level(input string what, input logic seen, input logic wanted);
        if (seen !== wanted)
            dattap_seq_tb.fail($sformatf("%s: %s is %b, expected %b", NAME, what, seen, wanted));
    endtask

    task automatic wait_edge(input int edge_index);
        wait (dattap_seq_tb.cycle >= edge_index);
    endtask

    task automatic expect_reset_state(input string when);
        compare(when);
        expect_level({when, ": reset"}, reset, 1'b1);
        expect_level({when, ": range"}, range, 1'b0);
        expect_level({when, ": ready"}, ready, 1'b0);
    endtask

    // rst_n released after edge start
    task automatic expect_power_up(input int start);
        wait_edge(start + 2 + PARK_CYCLES + WAKE_CYCLES + 1);
        expect_edge("power-up reset release", reset_fall_edge, start + 2 + PARK_CYCLES);
        expect_edge("power-up ready", ready_rise_edge, start + 2 + PARK_CYCLES + WAKE_CYCLES);
        expect_level("power-up range", range, 1'b0);
    endtask

    // reset raised at edge start, range untouched
    task automatic expect_park_release(input int start, input bit reset_rises);
        int range_before;
        range_before = range_edge;
        wait_edge(start + PARK_CYCLES + 1);
        if (reset_rises) expect_edge("park", reset_rise_edge, start);
        expect_edge("park release", reset_fall_edge, start + PARK_CYCLES);
        expect_edge("range under park (last change)", range_edge, range_before);
    endtask

    task automatic expect_refresh_park(input int start, input bit from_idle);
        expect_park_release(start, 1'b1);
        wait_edge(start + PARK_CYCLES + WAKE_CYCLES + 1);
        if (from_idle) expect_edge("refresh ready drop", ready_fall_edge, start);
        expect_edge("refresh ready", ready_rise_edge, start + PARK_CYCLES + WAKE_CYCLES);
    endtask

    task automatic expect_range_park(input int start, input logic new_range, input bit from_idle);
        wait_edge(start + RANGE_LEAD + PARK_CYCLES + WAKE_CYCLES + 1);
        expect_edge("range park", reset_rise_edge, start);
        if (from_idle) expect_edge("range ready drop", ready_fall_edge, start);
        expect_edge("range change", range_edge, start + RANGE_LEAD);
        expect_level("range", range, new_range);
        expect_edge("range release", reset_fall_edge, start + RANGE_LEAD + PARK_CYCLES);
        expect_edge("range ready", ready_rise_edge, start + RANGE_LEAD + PARK_CYCLES + WAKE_CYCLES);
    endtask

    // park raised at edge start, and a refresh taken during it served from the first wake cycle
    task automatic expect_park_then_refresh(input int start, input bit reset_rises);
        expect_park_release(start, reset_rises);
        expect_refresh_park(start + PARK_CYCLES + 1, 1'b0);
    endtask

    // a request pending at power-up is served from the first wake cycle
    task automatic expect_power_up_then_range(input int start, input logic new_range);
        wait_edge(start + 2 + PARK_CYCLES + 1);
        expect_edge("power-up reset release", reset_fall_edge, start + 2 + PARK_CYCLES);
        expect_level("range at power-up release", range, 1'b0);
        expect_range_park(start + 3 + PARK_CYCLES, new_range, 1'b0);
    endtask

    initial begin
        mismatch        = 1'b0;
        unknown         = 1'b0;
        range_changes   = 0;
        parks           = 0;
        reset_rise_edge = -1;
        reset_fall_edge = -1;
        range_edge      = -1;
        ready_rise_edge = -1;
        ready_fall_edge = -1;
    end

endmodule

// BENCH
module dattap_seq_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;  // ns
    localparam int  SEED   = 1;
    localparam int  STRESS_CYCLES = 6000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic range_req = 1'b0;
    logic refresh = 1'b0;

    int failures = 0;
    int cycle = 0;
    bit armed = 1'b0;
    int seed = SEED;
    int start, second;

    // full timing and a short copy with unequal counts, so a swapped count shows
    seq_check #(.NAME("full"), .PARK_CYCLES(164), .RANGE_LEAD(2), .WAKE_CYCLES(164)) full (.*);
    seq_check #(.NAME("short"), .PARK_CYCLES(6), .RANGE_LEAD(3), .WAKE_CYCLES(11)) short (.*);

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    always #(PERIOD / 2.0) clk = ~clk;
    always @(posedge clk) cycle = cycle + 1;

    // n edges on, then a quarter period so that stimulus never meets an edge
    task automatic step(input int n);
        repeat (n) @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    task automatic pulse_refresh;
        refresh = 1'b1;
        step(3);
        refresh = 1'b0;
    endtask

    task automatic short_refresh(input real width);
        refresh = 1'b1;
        #(width);
        refresh = 1'b0;
    endtask

    task automatic expect_reset_state(input string when);
        full.expect_reset_state(when);
        short.expect_reset_state(when);
    endtask

    task automatic finish_bench;
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    initial begin
        #(PERIOD * (STRESS_CYCLES + 8000));
        fail("time-out");
        finish_bench();
    end

    initial begin
        // RESET TEST
        #1;
        rst_n     = 1'b0;
        range_req = 1'bx;
        refresh   = 1'bz;
        #1;
        armed = 1'b1;
        expect_reset_state("reset before any clock edge");
        step(4);
        expect_reset_state("reset with unknown inputs");
        range_req = 1'b0;
        refresh   = 1'b0;
        step(1);

        // POWER-UP
        start = cycle;
        rst_n = 1'b1;
        fork
            full.expect_power_up(start);
            short.expect_power_up(start);
        join
        step(2);

        // FINE TO WIDE
        start = cycle;
        range_req = 1'b1;
        fork
            full.expect_range_park(start + 3, 1'b1, 1'b1);
            short.expect_range_park(start + 3, 1'b1, 1'b1);
        join
        step(2);

        // WIDE TO FINE
        start = cycle;
        range_req = 1'b0;
        fork
            full.expect_range_park(start + 3, 1'b0, 1'b1);
            short.expect_range_park(start + 3, 1'b0, 1'b1);
        join
        step(2);

        // REFRESH
        start = cycle;
        fork
            pulse_refresh();
            full.expect_refresh_park(start + 3, 1'b1);
            short.expect_refresh_park(start + 3, 1'b1);
        join
        step(2);

        // RANGE REQUEST DURING PARK
        start = cycle;
        second = start + 50;
        fork
            begin
                pulse_refresh();
                step(second - cycle);
                range_req = 1'b1;
            end
            begin
                full.expect_park_release(start + 3, 1'b1);
                full.expect_range_park(full.reset_fall_edge + 1, 1'b1, 1'b0);
            end
            begin
                short.expect_refresh_park(start + 3, 1'b1);
                short.expect_range_park(second + 3, 1'b1, 1'b1);
            end
        join
        step(2);

        // RANGE REQUEST DURING WAKE
        start = cycle;
        fork
            pulse_refresh();
            full.expect_park_release(start + 3, 1'b1);
            short.expect_refresh_park(start + 3, 1'b1);
        join
        step(40);
        second = cycle;
        range_req = 1'b0;
        fork
            full.expect_range_park(second + 3, 1'b0, 1'b0);
            short.expect_range_park(second + 3, 1'b0, 1'b1);
        join
        step(2);

        // REFRESH DURING WAKE
        start = cycle;
        fork
            pulse_refresh();
            full.expect_park_release(start + 3, 1'b1);
            short.expect_refresh_park(start + 3, 1'b1);
        join
        step(20);
        second = cycle;
        fork
            pulse_refresh();
            full.expect_refresh_park(second + 3, 1'b0);
            short.expect_refresh_park(second + 3, 1'b1);
        join
        step(2);

        // REFRESH DURING PARK
        start = cycle;
        fork
            begin
                pulse_refresh();
                step(27);
                pulse_refresh();
            end
            full.expect_park_then_refresh(start + 3, 1'b1);
            begin
                short.expect_refresh_park(start + 3, 1'b1);
                short.expect_refresh_park(start + 33, 1'b1);
            end
        join
        step(2);

        // RST_N DURING PARK AND IDLE
        start = cycle;
        range_req = 1'b1;
        step(40);
        expect_level_both("range before rst_n", 1'b1);
        #(PERIOD * 0.12);
        rst_n = 1'b0;
        #1;
        expect_reset_state("rst_n between edges");
        step(3);
        expect_reset_state("rst_n held");
        start = cycle;
        rst_n = 1'b1;
        fork
            full.expect_power_up_then_range(start, 1'b1);
            short.expect_power_up_then_range(start, 1'b1);
        join
        step(2);

        // RST_N DURING WAKE
        refresh = 1'b1;
        step(3 + 164 + 30);
        refresh = 1'b0;
        expect_level_both("range before rst_n in wake", 1'b1);
        #(PERIOD * 0.41);
        rst_n = 1'b0;
        #1;
        expect_reset_state("rst_n during wake");
        step(2);
        range_req = 1'b0;
        start = cycle;
        rst_n = 1'b1;
        fork
            full.expect_power_up(start);
            short.expect_power_up(start);
        join
        step(2);

        // REFRESH DURING POWER-UP PARK
        rst_n = 1'b0;
        step(2);
        start = cycle;
        rst_n = 1'b1;
        fork
            begin
                step(4);
                pulse_refresh();
            end
            full.expect_park_then_refresh(start + 2, 1'b0);
            short.expect_park_then_refresh(start + 2, 1'b0);
        join
        step(2);

        // SHORT REFRESH PULSES
        // 1 us, then 100 ns, both between two edges
        start = cycle;
        fork
            begin
                #(PERIOD / 4.0);
                short_refresh(1000.0);
            end
            full.expect_refresh_park(start + 3, 1'b1);
            short.expect_refresh_park(start + 3, 1'b1);
        join
        step(2);

        // The second pulse falls in the cycle after the first is taken and joins its park.
        start = cycle;
        fork
            begin
                #(PERIOD / 4.0);
                short_refresh(100.0);
                #(PERIOD * 3.0 - 100.0);
                short_refresh(100.0);
            end
            full.expect_refresh_park(start + 3, 1'b1);
            short.expect_refresh_park(start + 3, 1'b1);
        join
        step(2);

        // REFRESH AND RANGE DURING PARK
        start = cycle;
        fork
            begin
                pulse_refresh();
                step(27);
                range_req = 1'b1;
                pulse_refresh();
            end
            begin
                full.expect_park_release(start + 3, 1'b1);
                full.expect_range_park(start + 4 + 164, 1'b1, 1'b0);
            end
            begin
                short.expect_refresh_park(start + 3, 1'b1);
                short.expect_range_park(start + 33, 1'b1, 1'b1);
            end
        join
        step(2);

        // RANDOM STRESS
        stress();

        finish_bench();
    end

    task automatic expect_level_both(input string what, input logic wanted);
        full.expect_level(what, full.range, wanted);
        short.expect_level(what, short.range, wanted);
    endtask

    function automatic int draw(input int limit);
        return {$random(seed)} % limit;
    endfunction

    // Inputs move a quarter period after an edge. rst_n falls, and a short refresh pulse
    // comes, anywhere within the cycle.
    task automatic stress;
        int first_changes, first_parks, resets, pulses;
        real offset;
        first_changes = short.range_changes;
        first_parks   = short.parks;
        resets        = 0;
        pulses        = 0;

        repeat (STRESS_CYCLES) begin
            step(1);
            if (draw(100) < 4) range_req = ~range_req;
            if (draw(100) < 6) refresh = ~refresh;

            if (draw(1000) < 8) begin
                offset = 0.05 + 0.6 * draw(1000) / 1000.0;
                #(PERIOD * offset);
                rst_n = 1'b0;
                #1;
                expect_reset_state("random rst_n");
                step(1 + draw(3));
                rst_n = 1'b1;
                resets = resets + 1;
            end else if (refresh === 1'b0 && draw(100) < 3) begin
                offset = 0.05 + 0.6 * draw(1000) / 1000.0;
                #(PERIOD * offset);
                short_refresh(100.0 + draw(900));
                pulses = pulses + 1;
            end
        end

        // too few events would leave the stress proving little
        if (short.range_changes - first_changes < 40)
            fail($sformatf("stress: only %0d range changes", short.range_changes - first_changes));
        if (short.parks - first_parks < 40)
            fail($sformatf("stress: only %0d parks", short.parks - first_parks));
        if (resets < 20)
            fail($sformatf("stress: only %0d rst_n pulses", resets));
        if (pulses < 40)
            fail($sformatf("stress: only %0d short refresh pulses", pulses));
    endtask

endmodule
