// Phase sequencer of the JAVAL stored-charge reference.
`timescale 1ns/1ps

module javal_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic REFRESH,
    output logic bias_on,
    output logic buf_on,
    output logic samp,
    output logic guard,
    output logic tgt,
    output logic trim_apply,
    output logic read,
    output logic ready
);

    localparam int SAMPLE_CLOCKS = 64;  // 16 us at 4 MHz
    localparam int SETTLE_CLOCKS = 16;  // 4 us
    localparam int WAKE_CLOCKS   = 17;  // READY 4.5 to 4.75 us after the EN pin
    localparam int GUARD_LEAD    = 4;   // guards close 1 us before READY

    typedef enum logic [2:0] {
        IDLE, START, SAMPLE, HOLD, SETTLE, WAKE, AWAKE, SLEEP
    } state_t;

    // SYNCHRONISERS
    // Free running, so they are the only flops that toggle while the sequencer is idle.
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

    // CLOCK GATE
    state_t     state;
    logic [6:0] count;
    logic [1:0] pending;
    logic       refresh_last, done;
    logic       bias_hold, buf_hold, read_hold, ready_hold;
    logic       refreshing, refresh_edge, refresh_due, clock_enable, gated_clock;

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

    javal_clock_gate clock_gate (.CLK(CLK), .enable(clock_enable), .gated_clock(gated_clock));

    // PHASE CONTROL
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N) begin
            state        <= IDLE;
            count        <= '0;
            pending      <= '0;
            refresh_last <= 1'b0;
            done         <= 1'b0;
            bias_hold    <= 1'b0;
            buf_hold     <= 1'b0;
            read_hold    <= 1'b0;
            ready_hold   <= 1'b0;
            samp         <= 1'b0;
            guard        <= 1'b0;
            tgt          <= 1'b0;
            trim_apply   <= 1'b1;
        end else begin
            refresh_last <= refresh_sync;

            // A REFRESH edge seen before EN stays pending for two clocks.
            if (refresh_due)
                pending <= 2'd0;
            else if (refresh_edge && !refreshing)
                pending <= 2'd2;
            else if (pending != 2'd0)
                pending <= pending - 2'd1;

            if (refresh_due) begin
                state      <= START;
                count      <= '0;
                bias_hold  <= 1'b1;
                buf_hold   <= 1'b1;
                guard      <= 1'b0;
                ready_hold <= 1'b0;
            end else if (refreshing && !en_sync) begin
                state      <= IDLE;
                done       <= 1'b0;
                bias_hold  <= 1'b0;
                buf_hold   <= 1'b0;
                read_hold  <= 1'b0;
                ready_hold <= 1'b0;
                samp       <= 1'b0;
                guard      <= 1'b0;
                tgt        <= 1'b0;
                trim_apply <= 1'b1;
            end else begin
                case (state)
                    IDLE:
                        if (en_sync && done) begin
                            state     <= WAKE;
                            count     <= 7'd1;
                            bias_hold <= 1'b1;
                            buf_hold  <= 1'b1;
                            read_hold <= 1'b1;
                        end

                    // The enables are held before done falls, so bias_on and buf_on cannot glitch,
                    // and S_read opens a clock before S_s and S_tgt close.
                    START:
                        if (count == 7'd0) begin
                            count     <= 7'd1;
                            done      <= 1'b0;
                            read_hold <= 1'b0;
                        end else begin
                            state      <= SAMPLE;
                            count      <= '0;
                            samp       <= 1'b1;
                            tgt        <= 1'b1;
                            trim_apply <= 1'b0;
                        end

                    SAMPLE:
                        if (count == 7'(SAMPLE_CLOCKS - 1)) begin
                            state <= HOLD;
                            count <= '0;
                            samp  <= 1'b0;
                        end else
                            count <= count + 7'd1;

                    HOLD: begin
                        count <= count + 7'd1;
                        case (count[1:0])
                            2'd0: guard      <= 1'b1;
                            2'd1: trim_apply <= 1'b1;
                            2'd2: tgt        <= 1'b0;
                            2'd3: begin
                                state     <= SETTLE;
                                count     <= '0;
                                read_hold <= 1'b1;
                            end
                        endcase
                    end

                    SETTLE:
                        if (count == 7'(SETTLE_CLOCKS - 1)) begin
                            state      <= AWAKE;
                            done       <= 1'b1;
                            ready_hold <= 1'b1;
                        end else
                            count <= count + 7'd1;

                    // The guards close once the guard follower has settled, early enough that the
                    // kick their closing gives an unloaded VOUT has died out before READY. EN falling
                    // after that opens them first, as it does from AWAKE.
                    WAKE:
                        if (!en_sync) begin
                            state <= SLEEP;
                            guard <= 1'b0;
                        end else if (count == 7'(WAKE_CLOCKS - 1)) begin
                            state      <= AWAKE;
                            ready_hold <= 1'b1;
                        end else begin
                            count <= count + 7'd1;
                            if (count == 7'(WAKE_CLOCKS - 1 - GUARD_LEAD))
                                guard <= 1'b1;
                        end

                    AWAKE:
                        if (!en_sync) begin
                            state      <= SLEEP;
                            guard      <= 1'b0;
                            ready_hold <= 1'b0;
                        end

                    SLEEP: begin
                        state     <= IDLE;
                        bias_hold <= 1'b0;
                        buf_hold  <= 1'b0;
                        read_hold <= 1'b0;
                    end
                endcase
            end
        end

    // WAKE GATES
    // No clock edge lies between the EN pin and the analog enables or S_read on wake. On sleep
    // S_read opens on the clock that drops the enables. Opened at the pin, it leaves the buffer
    // open loop until then, integrating its own charge injection onto VOUT (30 to 60 mV).
    assign bias_on = (EN && done) || bias_hold;
    assign buf_on  = (EN && done) || buf_hold;
    assign read    = (EN && done) || read_hold;
    assign ready   = EN && ready_hold;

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
