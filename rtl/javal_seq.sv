// Phase sequencer of the JAVAL stored-charge reference.
// A 100 ps precision: ngspice may step back by picoseconds behind the co-simulated sequencer, and Icarus's
// shim flags only a step back of more than one tick.
`timescale 1ns/100ps

module javal_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic REFRESH,
    input  logic MODE,
    output logic bias_on,
    output logic buf_on,
    output logic samp,
    output logic guard,
    output logic tgt,
    output logic trim_apply,
    output logic read,
    output logic bg_on,
    output logic bg_fast,
    output logic internal,
    output logic ready
);

    localparam int SAMPLE_CLOCKS   = 64;    // 16 us at 4 MHz
    localparam int SETTLE_CLOCKS   = 16;    // 4 us
    localparam int WAKE_CLOCKS     = 17;    // READY 4.5 to 4.75 us after the EN pin
    localparam int GUARD_LEAD      = 4;     // guards close 1 us before READY
    localparam int BG_START_CLOCKS = 64;    // 16 us for a bandgap start-up of 10 us
    localparam int COARSE_CLOCKS   = 64;    // 16 us with R_f shorted
    localparam int FIRST_COARSE_CLOCKS = 640;  // 160 us, the taps recharging CS, CF and the filter from 0 V
    localparam int FINE_CLOCKS     = 1000;  // 250 us, about 3.4 time constants of R_f and CF with the tap

    // FINE_CLOCKS keeps a later internal refresh within 300 us from bg_on to the hold edge. The first
    // refresh after reset takes 426 us: its taps must recharge every capacitor from 0 V through their
    // megaohm string, and a 32 us coarse part left the held output 4 to 12 mV off the tap.

    // TICKS
    // The long counts advance once every four clocks, so every count above must be a multiple of
    // four. The wake count starts a clock after EN is captured and so leaves that clock out.
    localparam int TICK_CLOCKS        = 4;
    localparam int SAMPLE_TICKS       = SAMPLE_CLOCKS / TICK_CLOCKS;
    localparam int SETTLE_TICKS       = SETTLE_CLOCKS / TICK_CLOCKS;
    localparam int WAKE_TICKS         = (WAKE_CLOCKS - 1) / TICK_CLOCKS;
    localparam int GUARD_TICKS        = (WAKE_CLOCKS - 1 - GUARD_LEAD) / TICK_CLOCKS;
    localparam int BG_START_TICKS     = BG_START_CLOCKS / TICK_CLOCKS;
    localparam int COARSE_TICKS       = COARSE_CLOCKS / TICK_CLOCKS;
    localparam int FIRST_COARSE_TICKS = FIRST_COARSE_CLOCKS / TICK_CLOCKS;
    localparam int FINE_TICKS         = FINE_CLOCKS / TICK_CLOCKS;

    localparam int COUNT_BITS = $clog2(BG_START_TICKS + 2 * SAMPLE_TICKS + FIRST_COARSE_TICKS + FINE_TICKS);

    typedef logic [COUNT_BITS-1:0] count_t;

    typedef enum logic [2:0] {
        IDLE, START, SAMPLE, HOLD, SETTLE, WAKE, AWAKE, SLEEP
    } state_t;

    // SYNCHRONISERS
    // Free running, so they are the only flops that toggle while the sequencer is idle. MODE has no
    // synchroniser because it is a static pin, read only on the clock edge that starts a refresh.
    logic en_meta, en_sync, refresh_meta, refresh_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            en_meta      <= 1'b0;
            en_sync      <= 1'b0;
            refresh_meta <= 1'b0;
            refresh_sync <= 1'b0;
        end else begin
            en_meta      <= EN;
            en_sync      <= en_meta;
            refresh_meta <= REFRESH;
            refresh_sync <= refresh_meta;
        end

    // CLOCK GATES
    // phase_clock steps the prescaler on every edge of a busy sequencer. gated_clock takes state and
    // count on every edge outside the long counts and on every fourth edge inside them. flag_clock
    // takes the flags only on an edge that moves one of them. Both enables imply clock_enable, so
    // their gates take phase_clock, and only the prescaler's gate loads CLK while the sequencer is idle.
    state_t     state;
    count_t     count;
    logic [1:0] pending, phase;
    logic       refresh_last, done, first_refresh;
    logic       bias_hold, buf_hold, read_hold, ready_hold, bandgap_hold, fast_hold;
    logic       refreshing, counting, tick, leaving;
    logic       refresh_edge, refresh_due, clock_enable, register_enable, flag_enable;
    logic       phase_clock, gated_clock, flag_clock;
    state_t     state_next;
    count_t     count_next;
    logic [1:0] pending_next;
    logic       done_next, first_refresh_next, internal_next;
    logic       bias_hold_next, buf_hold_next, read_hold_next, ready_hold_next, bandgap_hold_next, fast_hold_next;
    logic       samp_next, guard_next, tgt_next, trim_apply_next;

    assign refreshing   = (state == START) || (state == SAMPLE) || (state == HOLD) || (state == SETTLE);
    assign refresh_edge = refresh_sync && !refresh_last;
    assign refresh_due  = en_sync && (refresh_edge || pending != 2'd0) &&
                          ((state == IDLE) || (state == WAKE) || (state == AWAKE));

    // The clock stops in IDLE and AWAKE once nothing is due. After reset every term is 0, so
    // the gated flops see no edge near the release of RST_N and need no reset synchroniser.
    assign clock_enable = ((state != IDLE) && (state != AWAKE)) ||
                          ((state == IDLE) && en_sync && done) ||
                          ((state == AWAKE) && !en_sync) ||
                          (refresh_sync != refresh_last) ||
                          (pending != 2'd0);

    // Long counts: SAMPLE, SETTLE, WAKE and an internal START. EN low and a refresh that falls due
    // still leave a count on the next edge.
    assign counting = (state == SAMPLE) || (state == SETTLE) || (state == WAKE) ||
                      ((state == START) && internal);
    assign tick     = phase == 2'b10;
    assign leaving  = !en_sync || refresh_due;

    assign register_enable = clock_enable && (!counting || tick || leaving);

    // A REFRESH that falls in a wake reaches refresh_last on the next edge, because a rise a clock
    // later must start a refresh.
    assign flag_enable = clock_enable &&
                         ((refresh_sync != refresh_last) ||
                          ({pending_next, done_next, first_refresh_next, internal_next, bias_hold_next,
                            buf_hold_next, read_hold_next, ready_hold_next, bandgap_hold_next, fast_hold_next,
                            samp_next, guard_next, tgt_next, trim_apply_next} !=
                           {pending, done, first_refresh, internal, bias_hold,
                            buf_hold, read_hold, ready_hold, bandgap_hold, fast_hold,
                            samp, guard, tgt, trim_apply}));

    javal_clock_gate phase_gate (.CLK(CLK), .enable(clock_enable), .gated_clock(phase_clock));
    javal_clock_gate clock_gate (.CLK(phase_clock), .enable(register_enable), .gated_clock(gated_clock));
    javal_clock_gate flag_gate (.CLK(phase_clock), .enable(flag_enable), .gated_clock(flag_clock));

    // PRESCALER
    // Steps 00, 01, 11, 10, one bit a clock. It runs in a long count and rests at 00 elsewhere,
    // so every count starts at 00 on the edge that enters its state.
    always_ff @(posedge phase_clock or negedge RST_N)
        if (!RST_N)
            phase <= '0;
        else if (counting && !leaving)
            phase <= {phase[0], !phase[1]};
        else
            phase <= '0;

    // PHASE LENGTHS
    // The first refresh after reset starts from a discharged output, so it samples twice as long
    // in the external mode and doubles the coarse part in the internal one. The external START
    // runs at the full clock rate and lasts two clocks.
    count_t start_last, coarse_last, sample_last;

    assign start_last  = internal ? count_t'(BG_START_TICKS - 1) : count_t'(1);
    assign coarse_last = first_refresh ? count_t'(FIRST_COARSE_TICKS - 1) : count_t'(COARSE_TICKS - 1);
    assign sample_last = internal ?
                             (first_refresh ? count_t'(FIRST_COARSE_TICKS + FINE_TICKS - 1)
                                            : count_t'(COARSE_TICKS + FINE_TICKS - 1)) :
                             (first_refresh ? count_t'(2 * SAMPLE_TICKS - 1)
                                            : count_t'(SAMPLE_TICKS - 1));

    // PHASE CONTROL
    // Each count waits for tick, because the flag gate opens on any edge whose next flags differ.
    always_comb begin
        state_next         = state;
        count_next         = count;
        pending_next       = pending;
        done_next          = done;
        first_refresh_next = first_refresh;
        internal_next      = internal;
        bias_hold_next     = bias_hold;
        buf_hold_next      = buf_hold;
        read_hold_next     = read_hold;
        ready_hold_next    = ready_hold;
        bandgap_hold_next  = bandgap_hold;
        fast_hold_next     = fast_hold;
        samp_next          = samp;
        guard_next         = guard;
        tgt_next           = tgt;
        trim_apply_next    = trim_apply;

        // A REFRESH edge seen before EN stays pending for two clocks.
        if (refresh_due)
            pending_next = 2'd0;
        else if (refresh_edge && !refreshing)
            pending_next = 2'd2;
        else if (pending != 2'd0)
            pending_next = pending - 2'd1;

        if (refresh_due) begin
            state_next        = START;
            count_next        = '0;
            internal_next     = MODE;
            bias_hold_next    = 1'b1;
            buf_hold_next     = 1'b1;
            bandgap_hold_next = MODE;
            fast_hold_next    = MODE;
            guard_next        = 1'b0;
            ready_hold_next   = 1'b0;
        end else if (refreshing && !en_sync) begin
            state_next        = IDLE;
            done_next         = 1'b0;
            bias_hold_next    = 1'b0;
            buf_hold_next     = 1'b0;
            read_hold_next    = 1'b0;
            ready_hold_next   = 1'b0;
            bandgap_hold_next = 1'b0;
            fast_hold_next    = 1'b0;
            samp_next         = 1'b0;
            guard_next        = 1'b0;
            tgt_next          = 1'b0;
            trim_apply_next   = 1'b1;
        end else begin
            case (state)
                IDLE:
                    if (en_sync && done) begin
                        state_next     = WAKE;
                        count_next     = '0;
                        bias_hold_next = 1'b1;
                        buf_hold_next  = 1'b1;
                        read_hold_next = 1'b1;
                    end

                // The enables are held before done falls, so bias_on and buf_on cannot glitch,
                // and S_read opens a clock before S_s and S_tgt close. In the internal mode the
                // bandgap's start-up is counted here.
                START: begin
                    done_next      = 1'b0;
                    read_hold_next = 1'b0;
                    if (!internal || tick) begin
                        if (count == start_last) begin
                            state_next      = SAMPLE;
                            count_next      = '0;
                            samp_next       = 1'b1;
                            tgt_next        = 1'b1;
                            trim_apply_next = 1'b0;
                        end else
                            count_next = count + count_t'(1);
                    end
                end

                // Coarse, then fine
                SAMPLE:
                    if (tick) begin
                        count_next = count + count_t'(1);
                        if (count == coarse_last)
                            fast_hold_next = 1'b0;
                        if (count == sample_last) begin
                            state_next = HOLD;
                            count_next = '0;
                            samp_next  = 1'b0;
                        end
                    end

                HOLD: begin
                    count_next = count + count_t'(1);
                    case (2'(count))
                        2'd0: guard_next      = 1'b1;
                        2'd1: trim_apply_next = 1'b1;
                        2'd2: tgt_next        = 1'b0;
                        2'd3: begin
                            state_next        = SETTLE;
                            count_next        = '0;
                            read_hold_next    = 1'b1;
                            bandgap_hold_next = 1'b0;
                        end
                    endcase
                end

                SETTLE:
                    if (tick) begin
                        if (count == count_t'(SETTLE_TICKS - 1)) begin
                            state_next         = AWAKE;
                            done_next          = 1'b1;
                            first_refresh_next = 1'b0;
                            ready_hold_next    = 1'b1;
                        end else
                            count_next = count + count_t'(1);
                    end

                // The guards close once the guard follower has settled, early enough that the
                // kick their closing gives an unloaded VOUT has died out before READY. EN falling
                // after that opens them first, as it does from AWAKE.
                WAKE:
                    if (!en_sync) begin
                        state_next = SLEEP;
                        guard_next = 1'b0;
                    end else if (tick) begin
                        if (count == count_t'(WAKE_TICKS - 1)) begin
                            state_next      = AWAKE;
                            ready_hold_next = 1'b1;
                        end else begin
                            count_next = count + count_t'(1);
                            if (count == count_t'(GUARD_TICKS - 1))
                                guard_next = 1'b1;
                        end
                    end

                AWAKE:
                    if (!en_sync) begin
                        state_next      = SLEEP;
                        guard_next      = 1'b0;
                        ready_hold_next = 1'b0;
                    end

                SLEEP: begin
                    state_next     = IDLE;
                    bias_hold_next = 1'b0;
                    buf_hold_next  = 1'b0;
                    read_hold_next = 1'b0;
                end
            endcase
        end
    end

    // REGISTERS
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N) begin
            state <= IDLE;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    always_ff @(posedge flag_clock or negedge RST_N)
        if (!RST_N) begin
            pending       <= '0;
            refresh_last  <= 1'b0;
            done          <= 1'b0;
            first_refresh <= 1'b1;
            internal      <= 1'b0;
            bias_hold     <= 1'b0;
            buf_hold      <= 1'b0;
            read_hold     <= 1'b0;
            ready_hold    <= 1'b0;
            bandgap_hold  <= 1'b0;
            fast_hold     <= 1'b0;
            samp          <= 1'b0;
            guard         <= 1'b0;
            tgt           <= 1'b0;
            trim_apply    <= 1'b1;
        end else begin
            pending       <= pending_next;
            refresh_last  <= refresh_sync;
            done          <= done_next;
            first_refresh <= first_refresh_next;
            internal      <= internal_next;
            bias_hold     <= bias_hold_next;
            buf_hold      <= buf_hold_next;
            read_hold     <= read_hold_next;
            ready_hold    <= ready_hold_next;
            bandgap_hold  <= bandgap_hold_next;
            fast_hold     <= fast_hold_next;
            samp          <= samp_next;
            guard         <= guard_next;
            tgt           <= tgt_next;
            trim_apply    <= trim_apply_next;
        end

    // WAKE GATES
    // No clock edge lies between the EN pin and the analog enables or S_read on wake. On sleep
    // S_read opens on the clock that drops the enables. Opened at the pin, it leaves the buffer
    // open loop until then, integrating its own charge injection onto VOUT (30 to 60 mV).
    assign bias_on = (EN && done) || bias_hold;
    assign buf_on  = (EN && done) || buf_hold;
    assign read    = (EN && done) || read_hold;
    assign ready   = EN && ready_hold;

    // The bandgap follows the EN pin, so an abort turns it off before the clocked abort moves
    // any switch.
    assign bg_on   = EN && bandgap_hold;
    assign bg_fast = EN && fast_hold;

endmodule

// Latch-based clock gate. Synthesis maps it onto the kit's sg13g2_lgcp_1.
module javal_clock_gate (
    input  logic CLK,
    input  logic enable,
    output logic gated_clock
);

    logic enable_latched;

    always_latch
        if (!CLK)
            enable_latched = enable;

    assign gated_clock = CLK && enable_latched;

endmodule
