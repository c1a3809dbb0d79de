`timescale 1ns / 1ps

// Self-checking testbench of lsa10_ctrl
module lsa10_ctrl_tb;

    parameter int WAKE_CYCLES = 100;
    parameter int SETTLE_CYCLES = 40;
    parameter int PRECHARGE_CYCLES = 8;
    parameter int RANDOM_REQUESTS = 1000;
    parameter int MAX_CYCLES = 1000000;

    // 20 MHz
    localparam real PERIOD = 50.0;
    localparam int REFILL_CYCLES = 2;
    localparam int REPORTED_FAILURES = 20;

    // a wake-up, then a waiting trim load and a waiting gain change
    localparam int LONGEST = WAKE_CYCLES + 3 * SETTLE_CYCLES + PRECHARGE_CYCLES;

    // output vector {en, tap21, tap10, cmb, cmo, cmbp, trim, ready}
    localparam int EN = 13;
    localparam int TAP21 = 12;
    localparam int TAP10 = 11;
    localparam int CMB = 10;
    localparam int CMO = 9;
    localparam int CMBP = 8;
    localparam int READY = 0;
    localparam logic [13:0] TRIM_MASK = 14'h00fe;
    localparam logic [13:0] RESET_STATE = 14'b0_0_1_1_0_0_0000000_0;

    logic clk = 1'b0;
    logic rst_n;
    logic en_req, g21_req, trim_load;
    logic [6:0] trim_req;
    logic en, tap21, tap10, cmb, cmo, cmbp, ready;
    logic [6:0] trim;
    logic [13:0] outputs;

    // a gate-level netlist has its counts built in
`ifdef GATE_LEVEL
    `define LSA10_CTRL_COUNTS
`else
    `define LSA10_CTRL_COUNTS #( \
        .WAKE_CYCLES(WAKE_CYCLES), \
        .SETTLE_CYCLES(SETTLE_CYCLES), \
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES) \
    )
`endif

    lsa10_ctrl `LSA10_CTRL_COUNTS dut (
        .clk(clk),
        .rst_n(rst_n),
        .en_req(en_req),
        .g21_req(g21_req),
        .trim_load(trim_load),
        .trim_req(trim_req),
        .en(en),
        .tap21(tap21),
        .tap10(tap10),
        .cmb(cmb),
        .cmo(cmo),
        .cmbp(cmbp),
        .trim(trim),
        .ready(ready)
    );

    assign outputs = {en, tap21, tap10, cmb, cmo, cmbp, trim, ready};

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int cycle = 0;
    int seed;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED_FAILURES)
            $display("FAIL cycle %0d (%0d ns): %s", cycle, $time, message);
        else if (failures == REPORTED_FAILURES + 1)
            $display("FAIL further failures are counted but not shown");
    endtask

    function automatic int below(input int limit);
        return ($random(seed) & 32'h7fffffff) % limit;
    endfunction

    // reference model
    // Each request becomes a plan of steps. A step sets some outputs and holds them for its
    // count of clocks before the next step may follow. The model keeps its own copy of the
    // synchronisers and of the clock gate, so it agrees with the controller clock by clock.
    typedef enum logic [1:0] {PARKED, ACTIVE, SHUTDOWN} phase_t;

    phase_t phase;
    logic [13:0] expected;
    logic [13:0] plan_mask[$];
    logic [13:0] plan_value[$];
    int plan_hold[$];
    bit plan_from_token[$];
    int remaining;
    bit gate_open;
    bit gate_open_at_edge;
    logic model_en_meta, model_en_sync;
    logic model_g21_meta, model_g21_sync;
    logic model_load_meta, model_load_sync, model_load_last;
    logic target21;
    int since_wake;
    bit token, token_first;
    logic [6:0] token_code;

    // sequences and overlaps reached
    int served_wake, served_wake_zero, served_up, served_down, served_trim, served_shutdown;
    int trim_before_gain, gain_before_trim, arrived_during_sequence, shutdown_during_sequence;

    task automatic add_step(input logic [13:0] mask, input logic [13:0] value, input int hold,
                            input bit from_token = 1'b0);
        plan_mask.push_back(mask);
        plan_value.push_back(value);
        plan_hold.push_back(hold);
        plan_from_token.push_back(from_token);
    endtask

    task automatic add_bit(input int position, input logic value, input int hold);
        add_step(14'(1) << position, 14'(value) << position, hold);
    endtask

    task automatic clear_plan();
        plan_mask.delete();
        plan_value.delete();
        plan_hold.delete();
        plan_from_token.delete();
        remaining = 0;
    endtask

    function automatic bit sequence_running();
        return plan_mask.size() > 0 || remaining > 1;
    endfunction

    // returns 1 when the step took the waiting trim code
    function automatic bit apply_step();
        logic [13:0] mask, value;
        bit from_token;
        mask = plan_mask.pop_front();
        value = plan_value.pop_front();
        remaining = plan_hold.pop_front();
        from_token = plan_from_token.pop_front();
        if (from_token) value = {6'b0, token_code, 1'b0};
        expected = (expected & ~mask) | (value & mask);
        if (phase == SHUTDOWN && plan_mask.size() == 0) phase = PARKED;
        return from_token;
    endfunction

    // code[6] is the sign, so +0 and -0 are one code
    task automatic plan_wake(input logic [6:0] code);
        add_step((14'(1) << EN) | TRIM_MASK, (14'(1) << EN) | {6'b0, code, 1'b0}, WAKE_CYCLES);
        add_bit(READY, 1'b1, 1);
        served_wake++;
        if (code[5:0] == '0) served_wake_zero++;
    endtask

    task automatic plan_up();
        add_bit(READY, 1'b0, 1);
        add_bit(TAP21, 1'b1, 1);
        add_bit(TAP10, 1'b0, 1);
        add_bit(CMB, 1'b0, 1);
        add_bit(CMO, 1'b1, SETTLE_CYCLES);
        add_bit(READY, 1'b1, 1);
        served_up++;
    endtask

    task automatic plan_down();
        add_bit(READY, 1'b0, 1);
        add_bit(CMO, 1'b0, 1);
        add_bit(CMBP, 1'b1, PRECHARGE_CYCLES);
        add_bit(CMBP, 1'b0, 1);
        add_bit(CMB, 1'b1, 1);
        add_bit(TAP10, 1'b1, 1);
        add_bit(TAP21, 1'b0, SETTLE_CYCLES);
        add_bit(READY, 1'b1, 1);
        served_down++;
    endtask

    task automatic plan_trim();
        add_bit(READY, 1'b0, 1);
        add_step(TRIM_MASK, '0, SETTLE_CYCLES, 1'b1);
        add_bit(READY, 1'b1, 1);
        served_trim++;
    endtask

    task automatic plan_shutdown();
        add_step((14'(1) << EN) | (14'(1) << READY), '0, 1);
        add_step((14'(1) << CMO) | (14'(1) << CMBP) | TRIM_MASK, '0, 1);
        add_bit(CMB, 1'b1, 1);
        add_bit(TAP10, 1'b1, 1);
        add_bit(TAP21, 1'b0, 1);
        served_shutdown++;
    endtask

    task automatic model_reset();
        phase = PARKED;
        expected = RESET_STATE;
        clear_plan();
        gate_open = 1'b0;
        gate_open_at_edge = 1'b0;
        {model_en_meta, model_en_sync} = '0;
        {model_g21_meta, model_g21_sync} = '0;
        {model_load_meta, model_load_sync, model_load_last} = '0;
        target21 = 1'b0;
        since_wake = 0;
        token = 1'b0;
        token_first = 1'b0;
        token_code = '0;
    endtask

    // one clock of the gated part, on the values seen before the edge
    task automatic model_gated_edge(input logic en_seen);
        bit waiting, fresh, rise, consumed, kept;
        logic g21_seen;

        g21_seen = model_g21_sync;
        waiting = model_g21_sync != target21;

        // a trim_load edge counts only from samples that were all taken after the wake-up
        fresh = phase == ACTIVE && en_seen && since_wake > REFILL_CYCLES;
        rise = fresh && model_load_sync && !model_load_last;

        {model_g21_sync, model_g21_meta} = {model_g21_meta, g21_req};
        {model_load_last, model_load_sync, model_load_meta} = {model_load_sync, model_load_meta, trim_load};
        if (since_wake <= REFILL_CYCLES) since_wake++;

        consumed = 1'b0;
        if (phase == PARKED) begin
            if (en_seen) begin
                phase = ACTIVE;
                since_wake = 1;
                plan_wake(trim_req);
                void'(apply_step());
            end
        end else if (phase == ACTIVE && !en_seen) begin
            if (sequence_running()) shutdown_during_sequence++;
            clear_plan();
            phase = SHUTDOWN;
            target21 = 1'b0;
            plan_shutdown();
            void'(apply_step());
            waiting = 1'b0;
        end else if (remaining > 1) begin
            remaining--;
        end else if (plan_mask.size() > 0) begin
            consumed = apply_step();
        end else if (phase == ACTIVE) begin
            if (token && (token_first || !waiting)) begin
                if (waiting) trim_before_gain++;
                plan_trim();
                void'(apply_step());
            end else if (waiting) begin
                if (token) gain_before_trim++;
                target21 = g21_seen;
                if (g21_seen) plan_up();
                else plan_down();
                void'(apply_step());
            end
        end

        // waiting trim load and its place against a waiting gain change
        kept = token && !consumed && phase == ACTIVE;
        if (rise && (sequence_running() || consumed)) arrived_during_sequence++;
        token_first = kept ? token_first || !waiting : rise && !waiting;
        token = kept || rise;
        if (rise) token_code = trim_req;
    endtask

    task automatic model_edge();
        logic en_seen;
        en_seen = model_en_sync;
        gate_open_at_edge = gate_open;
        {model_en_sync, model_en_meta} = {model_en_meta, en_req};
        if (gate_open_at_edge) model_gated_edge(en_seen);
        gate_open = model_en_sync || phase != PARKED;
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) model_reset();
        else model_edge();
    end

    // checks at every clock, between the edges
    logic [13:0] previous;
    int steady = 0;
    int en_high = 0;
    int rise_steady = 0;
    bit first_ready = 1'b0;
    bit reset_seen = 1'b1;
    int gated_edges = 0;

    always @(negedge rst_n) reset_seen = 1'b1;

`ifndef GATE_LEVEL
    always @(posedge dut.gated_clk) gated_edges++;
`endif

    task automatic check_cycle();
        int required;

        if ($isunknown(outputs)) begin
            fail($sformatf("unknown output %b", outputs));
        end else begin
            if (outputs !== expected)
                fail($sformatf("outputs %b, the model expects %b", outputs, expected));

            // the front end's own rules
            if (tap10 && !tap21 && !cmb) fail("gain 10 with Cm1b out of the loop");
            if (int'(cmb) + int'(cmo) + int'(cmbp) > 1) fail("two Cm1b switches on");
            if (en && !tap10 && !tap21) fail("both taps off while en is high");
            if (ready && !en) fail("ready while en is low");

            if (!reset_seen && !$isunknown(previous)) begin
                if (previous[TAP21] && !tap21 && !previous[TAP10]) fail("tap21 off before tap10 was on");
                if (previous[TAP10] && !tap10 && !previous[TAP21]) fail("tap10 off before tap21 was on");
                if ((cmb && !previous[CMB] || cmo && !previous[CMO] || cmbp && !previous[CMBP])
                    && (previous[CMB] || previous[CMO] || previous[CMBP]))
                    fail("a Cm1b switch on before the others were off");
                if (trim !== previous[7:1] && (ready || previous[READY])) fail("trim changed while ready");
            end

            // steady time ahead of ready
            if ($isunknown(previous) || outputs[13:1] !== previous[13:1]) steady = 0;
            else steady++;
            if (en && ($isunknown(previous) || !previous[EN])) begin
                en_high = 0;
                first_ready = 1'b1;
            end else if (en) begin
                en_high++;
            end
            // after a wake-up, ready needs only the wake-up count, even where the settle count is longer
            if (ready) begin
                required = first_ready ? WAKE_CYCLES : SETTLE_CYCLES;
                if (steady < required)
                    fail($sformatf("ready after %0d steady clocks, %0d needed", steady, required));
                if (en_high < WAKE_CYCLES) fail($sformatf("ready %0d clocks after en", en_high));
                if ($isunknown(previous) || !previous[READY]) rise_steady = steady;
            end else if (!$isunknown(previous) && previous[READY]) begin
                first_ready = 1'b0;
            end
        end

`ifndef GATE_LEVEL
        if (rst_n && !reset_seen && gated_edges != int'(gate_open_at_edge))
            fail($sformatf("%0d gated clock edges, the model expects %0d", gated_edges, gate_open_at_edge));
`endif
        gated_edges = 0;
        previous = outputs;
        reset_seen = !rst_n;
    endtask

    task automatic finish_run();
        if (served_wake_zero == 0 || served_wake == served_wake_zero || served_up == 0 || served_down == 0
            || served_trim == 0 || served_shutdown == 0)
            fail("a sequence was never run");
        if (trim_before_gain == 0 || gain_before_trim == 0 || arrived_during_sequence == 0
            || shutdown_during_sequence == 0)
            fail("requests never overlapped in both orders");
        $display("served: %0d wake-ups (%0d at zero), %0d gain 10 to 21, %0d gain 21 to 10, %0d trim loads, %0d power-downs",
                 served_wake, served_wake_zero, served_up, served_down, served_trim, served_shutdown);
        $display("overlaps: %0d trim before gain, %0d gain before trim, %0d during a sequence, %0d power-downs in a sequence",
                 trim_before_gain, gain_before_trim, arrived_during_sequence, shutdown_during_sequence);
        $display("failures = %0d", failures);
        $finish;
    endtask

    always @(negedge clk) begin
        cycle++;
        check_cycle();
        if (cycle >= MAX_CYCLES) begin
            fail($sformatf("cycle limit of %0d reached", MAX_CYCLES));
            finish_run();
        end
    end

    // stimulus helpers, all inputs change just after a falling edge
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // ready high for three clocks in a row: the last sequence ended and nothing waits
    task automatic wait_quiet(input string what);
        int limit, high;
        limit = 4 * (LONGEST + 20);
        high = 0;
        while (high < 3 && limit > 0) begin
            @(negedge clk);
            high = ready === 1'b1 ? high + 1 : 0;
            limit--;
        end
        if (high < 3) fail($sformatf("%s: no ready", what));
    endtask

    task automatic wait_parked(input string what);
        int limit;
        limit = 20;
        while (en !== 1'b0 || outputs !== RESET_STATE) begin
            @(negedge clk);
            if (--limit == 0) begin
                fail($sformatf("%s: not powered down", what));
                break;
            end
        end
    endtask

    task automatic pulse_trim_load(input logic [6:0] code, input int width);
        trim_req = code;
        wait_cycles(1);
        trim_load = 1'b1;
        wait_cycles(width);
        trim_load = 1'b0;
    endtask

    task automatic expect_outputs(input logic [13:0] want, input string what);
        if (outputs !== want) fail($sformatf("%s: outputs %b, %b expected", what, outputs, want));
    endtask

    // steady clocks at the last rise of ready
    task automatic expect_settle(input int want, input string what);
        if (rise_steady != want)
            fail($sformatf("%s: ready after %0d steady clocks, %0d expected", what, rise_steady, want));
    endtask

    // wait until the controller reaches the given step of a sequence
    task automatic wait_for(input logic [13:0] mask, input logic [13:0] value, input string what);
        int limit;
        limit = 4 * (LONGEST + 20);
        while ((outputs & mask) !== value && limit > 0) begin
            @(negedge clk);
            limit--;
        end
        if (limit == 0) fail($sformatf("%s: never reached", what));
    endtask

    localparam logic [13:0] GAIN10 = 14'b1_0_1_1_0_0_0000000_1;
    localparam logic [13:0] GAIN21 = 14'b1_1_0_0_1_0_0000000_1;
    localparam logic [13:0] SWITCHES = 14'b1_1_1_1_1_1_0000000_1;

    task automatic reset_test();
        // reset with every input unknown and the clock running
        rst_n = 1'b0;
        #1;
        if ($isunknown(outputs) || outputs !== RESET_STATE)
            fail($sformatf("in reset: outputs %b", outputs));
        wait_cycles(4);
        if ($isunknown(outputs) || outputs !== RESET_STATE)
            fail($sformatf("in reset with unknown inputs: outputs %b", outputs));
        en_req = 1'b0;
        g21_req = 1'b0;
        trim_load = 1'b0;
        trim_req = '0;
        wait_cycles(2);
        #(PERIOD / 4) rst_n = 1'b1;
        wait_cycles(4);
        expect_outputs(RESET_STATE, "after reset");
    endtask

    task automatic directed_sequences();
        // wake-up loads the trim code
        trim_req = 7'h15;
        en_req = 1'b1;
        wait_quiet("wake-up");
        expect_outputs(GAIN10 | {6'b0, 7'h15, 1'b0}, "after wake-up");
        expect_settle(WAKE_CYCLES, "wake-up at +21");

        g21_req = 1'b1;
        wait_quiet("gain 10 to 21");
        expect_outputs(GAIN21 | {6'b0, 7'h15, 1'b0}, "gain 21");
        expect_settle(SETTLE_CYCLES, "gain 10 to 21");

        pulse_trim_load(7'h4a, 2);
        wait_quiet("trim load");
        expect_outputs(GAIN21 | {6'b0, 7'h4a, 1'b0}, "trim at gain 21");
        expect_settle(SETTLE_CYCLES, "trim load");

        g21_req = 1'b0;
        wait_quiet("gain 21 to 10");
        expect_outputs(GAIN10 | {6'b0, 7'h4a, 1'b0}, "gain 10 after 21");
        expect_settle(SETTLE_CYCLES, "gain 21 to 10");

        // a trim load during a gain change, then a gain change during a trim load
        g21_req = 1'b1;
        wait_cycles(3);
        pulse_trim_load(7'h03, 1);
        wait_quiet("trim during gain change");
        expect_outputs(GAIN21 | {6'b0, 7'h03, 1'b0}, "trim during gain change");
        pulse_trim_load(7'h7f, 3);
        wait_cycles(4);
        g21_req = 1'b0;
        wait_quiet("gain change during trim load");
        expect_outputs(GAIN10 | {6'b0, 7'h7f, 1'b0}, "gain change during trim load");

        // both on the same clock, then two trim loads behind a gain change
        trim_req = 7'h21;
        trim_load = 1'b1;
        g21_req = 1'b1;
        wait_cycles(2);
        trim_load = 1'b0;
        wait_quiet("trim and gain together");
        g21_req = 1'b0;
        wait_cycles(2);
        pulse_trim_load(7'h11, 1);
        wait_cycles(1);
        pulse_trim_load(7'h12, 1);
        wait_quiet("two trim loads");
        expect_outputs(GAIN10 | {6'b0, 7'h12, 1'b0}, "the newer of two trim loads");

        // a gain request that comes and goes during a sequence
        pulse_trim_load(7'h05, 1);
        wait_cycles(4);
        g21_req = 1'b1;
        wait_cycles(2);
        g21_req = 1'b0;
        wait_quiet("gain request withdrawn");
        expect_outputs(GAIN10 | {6'b0, 7'h05, 1'b0}, "gain request withdrawn");

        // power-down at every kind of step
        g21_req = 1'b1;
        wait_for(14'(1) << TAP10, '0, "tap10 off");
        en_req = 1'b0;
        wait_parked("power-down in gain 10 to 21");
        en_req = 1'b1;
        wait_quiet("wake-up into gain 21");
        expect_outputs(GAIN21 | {6'b0, 7'h05, 1'b0}, "wake-up into gain 21");

        g21_req = 1'b0;
        wait_for(14'(1) << CMBP, 14'(1) << CMBP, "pre-charge");
        en_req = 1'b0;
        wait_parked("power-down in pre-charge");
        en_req = 1'b1;
        wait_cycles(WAKE_CYCLES / 2);
        en_req = 1'b0;
        wait_parked("power-down in wake-up");

        // en_req back during the power-down, trim_load while powered down
        en_req = 1'b1;
        wait_quiet("wake-up");
        g21_req = 1'b1;
        wait_quiet("gain 21");
        en_req = 1'b0;
        wait_cycles(4);
        en_req = 1'b1;
        wait_quiet("wake-up during power-down");
        en_req = 1'b0;
        wait_parked("power-down from gain 21");
        wait_cycles(5);
        pulse_trim_load(7'h44, 2);
        wait_cycles(5);
        trim_req = 7'h45;
        en_req = 1'b1;
        wait_quiet("wake-up after trim_load while down");
        expect_outputs(GAIN21 | {6'b0, 7'h45, 1'b0}, "trim_load while powered down");

        // a one-clock dip of en_req, and a reset in the middle of a sequence
        en_req = 1'b0;
        wait_cycles(1);
        en_req = 1'b1;
        wait_quiet("en_req dip");
        g21_req = 1'b0;
        wait_for(14'(1) << CMBP, 14'(1) << CMBP, "pre-charge");
        #(PERIOD / 3) rst_n = 1'b0;
        #1;
        expect_outputs(RESET_STATE, "asynchronous reset");
        wait_cycles(3);
        #(PERIOD / 5) rst_n = 1'b1;
        wait_quiet("wake-up after reset");
        expect_outputs(GAIN10 | {6'b0, 7'h45, 1'b0}, "wake-up after reset");

        // wake-up at +0, -0 and -1
        en_req = 1'b0;
        wait_parked("power-down before wake-up at +0");
        trim_req = 7'h00;
        en_req = 1'b1;
        wait_quiet("wake-up at +0");
        expect_outputs(GAIN10, "wake-up at +0");
        expect_settle(WAKE_CYCLES, "wake-up at +0");

        en_req = 1'b0;
        wait_parked("power-down before wake-up at -0");
        trim_req = 7'h40;
        en_req = 1'b1;
        wait_quiet("wake-up at -0");
        expect_outputs(GAIN10 | {6'b0, 7'h40, 1'b0}, "wake-up at -0");
        expect_settle(WAKE_CYCLES, "wake-up at -0");

        en_req = 1'b0;
        wait_parked("power-down before wake-up at -1");
        trim_req = 7'h41;
        en_req = 1'b1;
        wait_quiet("wake-up at -1");
        expect_outputs(GAIN10 | {6'b0, 7'h41, 1'b0}, "wake-up at -1");
        expect_settle(WAKE_CYCLES, "wake-up at -1");
    endtask

    task automatic random_requests();
        int gap, kind;
        repeat (RANDOM_REQUESTS) begin
            kind = below(100);
            if (kind < 55) gap = below(5);
            else if (kind < 90) gap = below(SETTLE_CYCLES + PRECHARGE_CYCLES + 8);
            else gap = below(2 * (LONGEST + 10));
            wait_cycles(gap);

            kind = below(100);
            if (kind < 44) begin
                g21_req = !g21_req;
            end else if (kind < 88) begin
                pulse_trim_load(7'(below(128)), 1 + below(4));
            end else if (kind < 94) begin
                // some wake-ups at +0 or -0, with trim_req steady for a trim_load that just rose
                if (!en_req && below(3) == 0) begin
                    wait_cycles(4);
                    trim_req = {1'(below(2)), 6'b0};
                end
                en_req = !en_req;
            end else if (kind < 99) begin
                en_req = 1'b0;
                wait_cycles(1 + below(3));
                en_req = 1'b1;
            end else begin
                // asserted and released in the low half of the clock, away from the rising edge
                #(2 + below(18)) rst_n = 1'b0;
                wait_cycles(1 + below(3));
                #(2 + below(18)) rst_n = 1'b1;
            end
        end
        en_req = 1'b1;
        wait_quiet("end of the random requests");
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        $display("lsa10_ctrl_tb: seed %0d, wake %0d, settle %0d, pre-charge %0d clocks",
                 seed, WAKE_CYCLES, SETTLE_CYCLES, PRECHARGE_CYCLES);
        reset_test();
        directed_sequences();
        random_requests();
        finish_run();
    end

endmodule
