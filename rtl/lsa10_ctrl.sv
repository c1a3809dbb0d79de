// Mode controller of the lsa10 front end. It wakes the analog blocks, changes the gain between 10
// and 21 and loads the offset trim, one switch a clock, and raises ready once the front end has had
// its settle count. A request that arrives during a sequence waits for its end, and waiting
// requests are served in the order they came. A falling en_req ends any sequence, powers the front
// end down and then stops the clock everywhere but in the en_req synchroniser.
module lsa10_ctrl #(
    parameter int WAKE_CYCLES = 100,
    parameter int SETTLE_CYCLES = 40,
    parameter int PRECHARGE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_req,
    input  logic       g21_req,
    input  logic       trim_load,
    input  logic [6:0] trim_req,
    output logic       en,
    output logic       tap21,
    output logic       tap10,
    output logic       cmb,
    output logic       cmo,
    output logic       cmbp,
    output logic [6:0] trim,
    output logic       ready
);

    localparam int LONGER = WAKE_CYCLES > SETTLE_CYCLES ? WAKE_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_MAX = LONGER > PRECHARGE_CYCLES ? LONGER : PRECHARGE_CYCLES;
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

    // The gated synchronisers hold what they saw before the power-down until they have been
    // clocked twice after the wake-up, so trim_load edges seen in those two clocks are ignored.
    localparam int REFILL_CYCLES = 2;

    if (WAKE_CYCLES <= REFILL_CYCLES) begin : g_wake_check
        $error("WAKE_CYCLES must be at least 3");
    end
    if (SETTLE_CYCLES < 1 || PRECHARGE_CYCLES < 1) begin : g_count_check
        $error("SETTLE_CYCLES and PRECHARGE_CYCLES must be at least 1");
    end

    typedef enum logic [4:0] {
        OFF,
        WAKE,
        READY,
        TRIM_CODE,
        UP_TAP21,
        UP_TAP10,
        UP_CMB,
        UP_CMO,
        DOWN_CMO,
        DOWN_CMBP,
        PRECHARGE,
        DOWN_CMB,
        DOWN_TAP10,
        DOWN_TAP21,
        SETTLE,
        SHUT_SWITCHES,
        SHUT_CMB,
        SHUT_TAP10,
        SHUT_TAP21
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic en_meta, en_sync;
    logic g21_meta, g21_sync;
    logic load_meta, load_sync, load_last;
    logic gated_clk;
    logic gain21;
    logic trim_pending, trim_first;
    logic [6:0] trim_next;

    // en_req synchroniser, on the free clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {en_sync, en_meta} <= '0;
        else {en_sync, en_meta} <= {en_meta, en_req};
    end

    lsa10_clock_gate clock_gate (
        .clk(clk),
        .enable(en_sync || state != OFF),
        .gated_clk(gated_clk)
    );

    // request bookkeeping
    logic shutting, refilled, accept, trim_rise, trim_kept, gain_waiting;

    assign shutting = state == SHUT_SWITCHES || state == SHUT_CMB || state == SHUT_TAP10 || state == SHUT_TAP21;
    assign refilled = state != WAKE || count > REFILL_CYCLES;
    assign accept = en_sync && state != OFF && !shutting && refilled;
    assign trim_rise = accept && load_sync && !load_last;
    assign trim_kept = trim_pending && en_sync && state != TRIM_CODE;
    assign gain_waiting = g21_sync != gain21;

    // trim_req has no synchroniser: it must be steady from the rise of trim_load or en_req
    // until four clocks after it
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            {g21_sync, g21_meta} <= '0;
            {load_last, load_sync, load_meta} <= '0;
            trim_pending <= 1'b0;
            trim_first <= 1'b0;
            trim_next <= '0;
            gain21 <= 1'b0;
            count <= '0;
            state <= OFF;
            en <= 1'b0;
            tap21 <= 1'b0;
            tap10 <= 1'b1;
            cmb <= 1'b1;
            cmo <= 1'b0;
            cmbp <= 1'b0;
            trim <= '0;
            ready <= 1'b0;
        end else begin
            {g21_sync, g21_meta} <= {g21_meta, g21_req};
            {load_last, load_sync, load_meta} <= {load_sync, load_meta, trim_load};

            // a trim load that comes while another waits replaces its code and keeps its place
            trim_pending <= trim_kept || trim_rise;
            trim_first <= trim_kept ? trim_first || !gain_waiting : trim_rise && !gain_waiting;
            if (trim_rise) trim_next <= trim_req;

            if (!en_sync && state != OFF && !shutting) begin
                en <= 1'b0;
                ready <= 1'b0;
                state <= SHUT_SWITCHES;
            end else begin
                case (state)
                    OFF:
                        if (en_sync) begin
                            en <= 1'b1;
                            trim <= trim_req;
                            count <= 1;
                            state <= WAKE;
                        end
                    WAKE:
                        if (count == WAKE_CYCLES) begin
                            ready <= 1'b1;
                            state <= READY;
                        end else begin
                            count <= count + 1'b1;
                        end
                    READY:
                        if (trim_pending && (trim_first || !gain_waiting)) begin
                            ready <= 1'b0;
                            state <= TRIM_CODE;
                        end else if (gain_waiting) begin
                            ready <= 1'b0;
                            gain21 <= g21_sync;
                            if (g21_sync) state <= UP_TAP21;
                            else state <= DOWN_CMO;
                        end
                    TRIM_CODE: begin
                        trim <= trim_next;
                        count <= 1;
                        state <= SETTLE;
                    end

                    // gain 10 to 21
                    UP_TAP21: begin
                        tap21 <= 1'b1;
                        state <= UP_TAP10;
                    end
                    UP_TAP10: begin
                        tap10 <= 1'b0;
                        state <= UP_CMB;
                    end
                    UP_CMB: begin
                        cmb <= 1'b0;
                        state <= UP_CMO;
                    end
                    UP_CMO: begin
                        cmo <= 1'b1;
                        count <= 1;
                        state <= SETTLE;
                    end

                    // gain 21 to 10
                    DOWN_CMO: begin
                        cmo <= 1'b0;
                        state <= DOWN_CMBP;
                    end
                    DOWN_CMBP: begin
                        cmbp <= 1'b1;
                        count <= 1;
                        state <= PRECHARGE;
                    end
                    PRECHARGE:
                        if (count == PRECHARGE_CYCLES) begin
                            cmbp <= 1'b0;
                            state <= DOWN_CMB;
                        end else begin
                            count <= count + 1'b1;
                        end
                    DOWN_CMB: begin
                        cmb <= 1'b1;
                        state <= DOWN_TAP10;
                    end
                    DOWN_TAP10: begin
                        tap10 <= 1'b1;
                        state <= DOWN_TAP21;
                    end
                    DOWN_TAP21: begin
                        tap21 <= 1'b0;
                        count <= 1;
                        state <= SETTLE;
                    end

                    SETTLE:
                        if (count == SETTLE_CYCLES) begin
                            ready <= 1'b1;
                            state <= READY;
                        end else begin
                            count <= count + 1'b1;
                        end

                    // power-down, towards the reset state
                    SHUT_SWITCHES: begin
                        cmo <= 1'b0;
                        cmbp <= 1'b0;
                        trim <= '0;
                        state <= SHUT_CMB;
                    end
                    SHUT_CMB: begin
                        cmb <= 1'b1;
                        state <= SHUT_TAP10;
                    end
                    SHUT_TAP10: begin
                        tap10 <= 1'b1;
                        state <= SHUT_TAP21;
                    end
                    SHUT_TAP21: begin
                        tap21 <= 1'b0;
                        gain21 <= 1'b0;
                        state <= OFF;
                    end

                    default: begin
                        en <= 1'b0;
                        ready <= 1'b0;
                        state <= SHUT_SWITCHES;
                    end
                endcase
            end
        end
    end

endmodule
