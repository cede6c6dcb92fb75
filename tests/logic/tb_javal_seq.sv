`timescale 1ns/1ps

module tb_javal_seq;

    localparam realtime PERIOD = 250.0;
    // The guards close a fixed number of clocks after EN is captured on a wake, and the kick they
    // give an unloaded VOUT (about 0.1 us long) must have settled by READY.
    localparam int GUARD_CLOCKS = 14;
    localparam realtime GUARD_MARGIN = 1000.0;
    localparam int SAMPLE_CLOCKS = 64, BG_START_CLOCKS = 64, COARSE_CLOCKS = 64, FIRST_COARSE_CLOCKS = 640,
                   FINE_CLOCKS = 1000, SETTLE_CLOCKS = 16;
    localparam int TICK_CLOCKS = 4;  // clocks per register edge in the long counts
    localparam realtime BANDGAP_LIMIT = 300_000.0;  // bg_on to the hold edge
    localparam realtime FIRST_BANDGAP_LIMIT = 430_000.0;  // the same, first refresh after reset
    localparam int BG_ON = 10, BG_FAST = 9, INTERNAL = 8;
    localparam int BIAS = 7, BUF = 6, SAMP = 5, GUARD = 4, TGT = 3, APPLY = 2, READ = 1, READY = 0;
    localparam int OUTPUTS = 11;
    localparam logic [OUTPUTS-1:0] AT_PIN = (1 << BG_ON) | (1 << BG_FAST) | (1 << READY);  // gated by EN alone

    logic CLK = 1'b0;
    logic RST_N, EN, REFRESH, MODE;
    wire  bias_on, buf_on, samp, guard, tgt, trim_apply, read, bg_on, bg_fast, internal, ready;
    wire  [OUTPUTS-1:0] outs = {bg_on, bg_fast, internal, bias_on, buf_on, samp, guard, tgt, trim_apply,
                                read, ready};

    realtime phases [7];
    string names [OUTPUTS];

    int failures = 0;
    logic [OUTPUTS-1:0] unknown_bits = '0;
    bit watching = 1'b0;

    javal_seq dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN), .REFRESH(REFRESH), .MODE(MODE),
        .bias_on(bias_on), .buf_on(buf_on), .samp(samp), .guard(guard), .tgt(tgt),
        .trim_apply(trim_apply), .read(read), .bg_on(bg_on), .bg_fast(bg_fast), .internal(internal),
        .ready(ready)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // EDGE RECORDS
    realtime rose [OUTPUTS];
    realtime fell [OUTPUTS];
    int rises [OUTPUTS];
    int falls [OUTPUTS];
    int gated_edges = 0;
    int phase_edges = 0;
    int flag_edges = 0;

    for (genvar i = 0; i < OUTPUTS; i++) begin : edges
        always @(posedge outs[i]) begin
            rose[i] = $realtime;
            rises[i]++;
        end
        always @(negedge outs[i]) begin
            fell[i] = $realtime;
            falls[i]++;
        end
    end

    always @(posedge dut.gated_clock) gated_edges++;
    always @(posedge dut.phase_clock) phase_edges++;
    always @(posedge dut.flag_clock) flag_edges++;

    int ready_hold_rises = 0;
    always @(posedge dut.ready_hold) ready_hold_rises++;

    realtime refresh_sync_rose, en_sync_rose;
    always @(posedge dut.refresh_sync) refresh_sync_rose = $realtime;
    always @(posedge dut.en_sync) en_sync_rose = $realtime;

    // UNKNOWN OUTPUTS
    always @(outs or CLK)
        if (watching)
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outs[i]) && !unknown_bits[i]) begin
                    unknown_bits[i] = 1'b1;
                    $display("UNKNOWN: %s at %0t", names[i], $realtime);
                end

    // CHECKS
    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("FAIL: %s at %0.3f ns", what, $realtime);
        end
    endtask

    task automatic check_time(input realtime measured, input realtime low, input realtime high,
                              input string what);
        check(measured >= low - 0.001 && measured <= high + 0.001,
              $sformatf("%s is %0.3f ns, expected %0.3f to %0.3f", what, measured, low, high));
    endtask

    // internal is left out, because it keeps the mode of the last refresh.
    task automatic check_rest(input string where);
        check(outs[7:0] === 8'b0000_0100 && bg_on === 1'b0 && bg_fast === 1'b0,
              $sformatf("%s: outputs %b, expected the rest state", where, outs));
    endtask

    task automatic after_edge(input realtime delay);
        @(posedge CLK);
        #(delay);
    endtask

    // Waits for a rising output, failing after the timeout.
    task automatic wait_rise(input int index, input realtime timeout, input string what);
        int count_before;
        realtime start;
        count_before = rises[index];
        start = $realtime;
        while (rises[index] == count_before && $realtime - start < timeout)
            #1;
        check(rises[index] != count_before, $sformatf("%s: %s did not rise", what, names[index]));
    endtask

    task automatic wait_fall(input int index, input realtime timeout, input string what);
        int count_before;
        realtime start;
        count_before = falls[index];
        start = $realtime;
        while (falls[index] == count_before && $realtime - start < timeout)
            #1;
        check(falls[index] != count_before, $sformatf("%s: %s did not fall", what, names[index]));
    endtask

    // Guards closed once on a wake, after the follower has settled and at least GUARD_MARGIN before READY
    task automatic check_wake_guard(input realtime en_rose, input int guard_rises, input string what);
        check(rises[GUARD] == guard_rises + 1 && guard, $sformatf("%s: guard closes once and stays closed", what));
        check_time(rose[GUARD] - en_rose, GUARD_CLOCKS * PERIOD, (GUARD_CLOCKS + 1) * PERIOD,
                   $sformatf("%s: EN to guard close", what));
        check(rose[READY] - rose[GUARD] >= GUARD_MARGIN - 0.001,
              $sformatf("%s: guard closes %0.3f ns before READY, less than %0.3f", what,
                        rose[READY] - rose[GUARD], GUARD_MARGIN));
    endtask

    task automatic pulse_refresh(input realtime width);
        REFRESH = 1'b1;
        #(width);
        REFRESH = 1'b0;
    endtask

    // Sleep from the awake state, checking read and READY at the pin edge, then guard, then
    // the enables.
    task automatic sleep_at(input realtime phase, input string what);
        realtime en_fell;
        after_edge(phase);
        EN = 1'b0;
        en_fell = $realtime;
        #0.01;
        check(!ready, $sformatf("%s: READY falls with EN", what));
        check(bias_on && buf_on && guard && read, $sformatf("%s: enables, guard and read held at the EN edge", what));
        wait (!bias_on);
        #0.01;
        check_time(fell[GUARD] - en_fell, 500.0, 750.0, $sformatf("%s: EN to guard open", what));
        check_time(fell[BIAS] - fell[GUARD], PERIOD, PERIOD, $sformatf("%s: guard open to bias off", what));
        check(fell[BUF] == fell[BIAS], $sformatf("%s: buf_on falls with bias_on", what));
        check(fell[READ] == fell[BIAS], $sformatf("%s: read opens with bias_on", what));
        check(!ready && !read && !samp && !tgt && trim_apply && !bg_on && !bg_fast,
              $sformatf("%s: switches at rest, bandgap off", what));
    endtask

    // Wake from sleep with EN at the given phase after a clock edge.
    task automatic wake_at(input realtime phase, input string what);
        realtime en_rose, delay;
        int guard_rises;
        after_edge(phase);
        EN = 1'b1;
        en_rose = $realtime;
        guard_rises = rises[GUARD];
        #0.01;
        check(bias_on && buf_on && read && !guard, $sformatf("%s: bias_on, buf_on and read follow EN at once, guard open", what));
        wait_rise(READY, 6000.0, what);
        delay = rose[READY] - en_rose;
        $display("wake, %-34s EN to guard %0.3f us, to READY %0.3f us", what, (rose[GUARD] - en_rose) / 1000.0,
                 delay / 1000.0);
        check_time(delay, 4500.0, 4750.0, $sformatf("%s: EN to READY", what));
        check_wake_guard(en_rose, guard_rises, what);
    endtask

    // Wake from sleep and drop EN the given number of clocks later, before READY. The sequencer
    // must go to sleep from the wake count with READY low. Guards that have closed open first, and
    // the enables and read drop a clock after the sequencer sees EN low.
    task automatic wake_abort_at(input int clocks, input realtime phase, input string what);
        realtime en_fell;
        int guard_rises, ready_rises, hold_rises;
        bit closed_at_edge, closes;

        // Counting from the clock before the EN rise, the guards close on clock GUARD_CLOCKS + 1,
        // and EN low reaches the state machine on clock clocks + 3.
        closed_at_edge = clocks >= GUARD_CLOCKS + 1;
        closes = clocks + 3 > GUARD_CLOCKS + 1;
        after_edge(phase);
        EN = 1'b1;
        guard_rises = rises[GUARD];
        ready_rises = rises[READY];
        hold_rises = ready_hold_rises;
        #0.01;
        check(bias_on && buf_on && read, $sformatf("%s: bias_on, buf_on and read follow EN at once", what));
        repeat (clocks) @(posedge CLK);
        #(phase);
        EN = 1'b0;
        en_fell = $realtime;
        #0.01;
        check(bias_on && buf_on && read && guard == closed_at_edge && !ready,
              $sformatf("%s: enables and read held, guard %s at the EN edge", what,
                        closed_at_edge ? "closed" : "open"));
        wait (!bias_on);
        #0.01;
        check_time(fell[BIAS] - en_fell, 3 * PERIOD, 4 * PERIOD, $sformatf("%s: EN to bias off", what));
        check(fell[BUF] == fell[BIAS], $sformatf("%s: buf_on falls with bias_on", what));
        check(fell[READ] == fell[BIAS], $sformatf("%s: read opens with bias_on", what));
        if (closes) begin
            check(rises[GUARD] == guard_rises + 1, $sformatf("%s: guard closes once", what));
            check_time(fell[GUARD] - en_fell, 2 * PERIOD, 3 * PERIOD, $sformatf("%s: EN to guard open", what));
            check_time(fell[BIAS] - fell[GUARD], PERIOD, PERIOD, $sformatf("%s: guard open to bias off", what));
        end else
            check(rises[GUARD] == guard_rises, $sformatf("%s: guard stays open", what));
        check(rises[READY] == ready_rises && ready_hold_rises == hold_rises,
              $sformatf("%s: READY never rises", what));
        check_rest(what);
        check(dut.done === 1'b1, $sformatf("%s: still programmed", what));
    endtask

    // Runs a refresh in the mode that MODE selects and checks every phase against its count, the
    // hold edge and the settling time. A cold refresh is the first to complete after reset.
    task automatic refresh_checked(input string what, input bit cold = 1'b0);
        realtime refresh_rose, start_edge, sample_end;
        int samp_rises, read_rises, bandgap_rises, fast_rises, clocks, coarse, sampling;
        int gated_before, phase_before, sampling_before, flags_before, register_clocks;
        bit from_bandgap, phases_good;

        from_bandgap = MODE;
        coarse = cold ? FIRST_COARSE_CLOCKS : COARSE_CLOCKS;
        sampling = from_bandgap ? coarse + FINE_CLOCKS : (cold ? 2 * SAMPLE_CLOCKS : SAMPLE_CLOCKS);
        bandgap_rises = rises[BG_ON];
        fast_rises = rises[BG_FAST];

        after_edge(40.0);
        refresh_rose = $realtime;
        gated_before = gated_edges;
        phase_before = phase_edges;
        fork
            pulse_refresh(1000.0);
        join_none

        // Bandgap start-up
        if (from_bandgap) begin
            wait_rise(BG_ON, 1000.0, what);
            start_edge = rose[BG_ON];
            check_time(start_edge - refresh_rose, PERIOD, 3 * PERIOD, $sformatf("%s: REFRESH to bg_on", what));
            #0.01;
            check(rises[BG_FAST] == fast_rises + 1 && rose[BG_FAST] == start_edge && internal && bias_on && buf_on,
                  $sformatf("%s: bg_fast, internal and the enables rise with bg_on", what));
            phases_good = 1'b1;
            while (!samp) begin
                @(negedge CLK);
                if (!samp && !(bg_on && bg_fast && internal && bias_on && buf_on && !tgt && trim_apply &&
                               !guard && !ready && (!read || $realtime - start_edge < PERIOD)))
                    phases_good = 1'b0;
            end
            check(phases_good, $sformatf("%s: samp, tgt, read and guard open while the bandgap starts", what));
            check_time(rose[SAMP] - start_edge, BG_START_CLOCKS * PERIOD, BG_START_CLOCKS * PERIOD,
                       $sformatf("%s: bg_on to samp", what));
        end else begin
            wait_rise(SAMP, 2000.0, what);
            start_edge = rose[SAMP] - 2 * PERIOD;
            check_time(rose[SAMP] - refresh_rose, 3 * PERIOD, 5 * PERIOD, $sformatf("%s: REFRESH to samp", what));
        end
        check(!ready, $sformatf("%s: READY low while sampling", what));
        check(internal == from_bandgap, $sformatf("%s: internal is %b, MODE was %b", what, internal, from_bandgap));
        samp_rises = rises[SAMP];
        read_rises = rises[READ];
        sampling_before = gated_edges;
        flags_before = flag_edges;

        // Sampling
        phases_good = 1'b1;
        while (samp) begin
            @(negedge CLK);
            if (samp && !(tgt && !trim_apply && !read && !guard && bias_on && buf_on && !ready &&
                          bg_on == from_bandgap &&
                          bg_fast == (from_bandgap && $realtime - rose[SAMP] < coarse * PERIOD)))
                phases_good = 1'b0;
        end
        check(phases_good, $sformatf("%s: tgt closed, trim plates moved, read and guard open while sampling", what));
        check_time(fell[SAMP] - rose[SAMP], sampling * PERIOD, sampling * PERIOD, $sformatf("%s: sampling time", what));
        if (from_bandgap)
            check_time(fell[BG_FAST] - rose[SAMP], coarse * PERIOD, coarse * PERIOD, $sformatf("%s: coarse part", what));
        check(gated_edges - sampling_before == sampling / TICK_CLOCKS,
              $sformatf("%s: %0d register clock edges for %0d clocks of sampling, expected %0d", what,
                        gated_edges - sampling_before, sampling, sampling / TICK_CLOCKS));

        // The flags move at the end of the coarse part and of sampling, and follow REFRESH.
        check(flag_edges - flags_before <= 4,
              $sformatf("%s: %0d flag clock edges while sampling", what, flag_edges - flags_before));

        // Hold edge and settling
        wait_rise(READY, 6000.0, what);
        sample_end = fell[SAMP];
        check_time(rose[GUARD] - sample_end, PERIOD, PERIOD, $sformatf("%s: samp open to guard close", what));
        check_time(rose[APPLY] - sample_end, 2 * PERIOD, 2 * PERIOD, $sformatf("%s: samp open to trim apply", what));
        check_time(fell[TGT] - sample_end, 3 * PERIOD, 3 * PERIOD, $sformatf("%s: samp open to tgt open", what));
        check_time(rose[READ] - sample_end, 4 * PERIOD, 4 * PERIOD, $sformatf("%s: samp open to read close", what));
        check_time(rose[READY] - rose[READ], 16 * PERIOD, 16 * PERIOD, $sformatf("%s: settling time", what));
        check(rises[SAMP] == samp_rises, $sformatf("%s: one sampling phase", what));
        check(rises[READ] == read_rises + 1, $sformatf("%s: read closes once, at the hold edge", what));
        if (from_bandgap) begin
            check_time(fell[BG_ON] - fell[TGT], PERIOD, PERIOD, $sformatf("%s: tgt open to bg_on off", what));
            check(fell[BG_ON] - start_edge <= (cold ? FIRST_BANDGAP_LIMIT : BANDGAP_LIMIT) + 0.001,
                  $sformatf("%s: bg_on for %0.3f us, over %0.3f", what, (fell[BG_ON] - start_edge) / 1000.0,
                            (cold ? FIRST_BANDGAP_LIMIT : BANDGAP_LIMIT) / 1000.0));
            check(rises[BG_ON] == bandgap_rises + 1 && rises[BG_FAST] == fast_rises + 1,
                  $sformatf("%s: bg_on and bg_fast rise once", what));
            $display("refresh, %-52s bg_on to hold edge %0.3f us, bg_on for %0.3f us", what,
                     (sample_end - start_edge) / 1000.0, (fell[BG_ON] - start_edge) / 1000.0);
        end else
            check(rises[BG_ON] == bandgap_rises && rises[BG_FAST] == fast_rises,
                  $sformatf("%s: bandgap stays off", what));

        // The prescaler clock runs on every edge from the start of the refresh to READY, and at most on
        // the two synchroniser edges before it. The register clock takes every edge of the external
        // START and the hold, and every fourth edge of the counts.
        clocks = $rtoi((rose[READY] - start_edge) / PERIOD + 0.5) + 1;
        check(phase_edges - phase_before >= clocks && phase_edges - phase_before <= clocks + 2,
              $sformatf("%s: %0d prescaler clock edges for %0d clocks of refresh", what, phase_edges - phase_before,
                        clocks));
        register_clocks = 1 + (from_bandgap ? BG_START_CLOCKS / TICK_CLOCKS : 2) + sampling / TICK_CLOCKS + 4 +
                          SETTLE_CLOCKS / TICK_CLOCKS;
        check(gated_edges - gated_before >= register_clocks && gated_edges - gated_before <= register_clocks + 2,
              $sformatf("%s: %0d register clock edges for %0d clocks of refresh, expected %0d", what,
                        gated_edges - gated_before, clocks, register_clocks));
        #0.01;
        check(dut.done === 1'b1 && bias_on && buf_on && guard && read && trim_apply && !tgt && !samp &&
              !bg_on && !bg_fast && internal == from_bandgap,
              $sformatf("%s: held and ready", what));
    endtask

    // Refresh from the awake state, aborted on the given clock after the hold edge (1 to 4 are the
    // hold moves, 5 to 20 the settling count, -65 and -64 are START). Every output must return to
    // rest on that clock with done clear, and READY must stay low until the next refresh completes.
    task automatic refresh_abort_at(input int clocks, input realtime phase, input string what);
        realtime hold_edge, en_fell;
        int samp_rises, ready_rises, hold_rises, guard_rises, read_rises;
        bit stayed_low;

        samp_rises = rises[SAMP];
        ready_rises = rises[READY];
        hold_rises = ready_hold_rises;
        guard_rises = rises[GUARD];
        read_rises = rises[READ];

        // REFRESH reaches the sequencer on the third clock, and samp closes two clocks later.
        @(posedge CLK);
        hold_edge = $realtime + 69 * PERIOD;
        #40;
        fork pulse_refresh(600.0); join_none

        // Abort
        // EN passes two synchroniser stages, so the sequencer makes two more moves after the pin.
        repeat (66 + clocks) @(posedge CLK);
        #(phase);
        EN = 1'b0;
        en_fell = $realtime;
        #0.01;
        check(bias_on && buf_on && !ready, $sformatf("%s: enables held, READY low at the EN edge", what));
        wait_fall(BIAS, 2000.0, what);
        #0.01;
        check_time(fell[BIAS] - hold_edge, clocks * PERIOD, clocks * PERIOD, $sformatf("%s: hold edge to abort", what));
        if (clocks > -64) begin
            check(rises[SAMP] == samp_rises + 1, $sformatf("%s: one sampling phase", what));
            check_time(hold_edge - rose[SAMP], 64 * PERIOD, 64 * PERIOD, $sformatf("%s: samp close to hold edge", what));
        end else
            check(rises[SAMP] == samp_rises, $sformatf("%s: samp stays open", what));
        check_time(fell[BIAS] - en_fell, 500.0, 750.0, $sformatf("%s: EN to bias off", what));
        check_rest($sformatf("%s: at the abort", what));
        if (rises[GUARD] != guard_rises)
            check(fell[GUARD] == fell[BIAS], $sformatf("%s: guard opens with bias_on", what));
        if (rises[READ] != read_rises)
            check(fell[READ] == fell[BIAS], $sformatf("%s: read opens with bias_on", what));
        check(dut.done === 1'b0, $sformatf("%s: done clear", what));

        #6000;
        check_rest($sformatf("%s: after the abort", what));
        check(dut.done === 1'b0, $sformatf("%s: done still clear", what));
        check(rises[READY] == ready_rises && ready_hold_rises == hold_rises,
              $sformatf("%s: READY never rises", what));
        expect_quiet_clock(2000.0, $sformatf("%s: asleep", what));

        // Wake without a refresh
        after_edge(phase);
        EN = 1'b1;
        #0.01;
        check(!bias_on && !buf_on && !read, $sformatf("%s: enables stay off on wake", what));
        stayed_low = 1'b1;
        repeat (40) begin
            @(negedge CLK);
            if (ready || read || bias_on || guard || dut.done) stayed_low = 1'b0;
        end
        check(stayed_low, $sformatf("%s: READY, read, bias_on, guard and done stay low on wake", what));

        // Refresh, sleep and wake
        refresh_checked($sformatf("%s, next refresh", what));
        #2000;
        sleep_at(110.0, $sformatf("%s, next sleep", what));
        #2000;
        wake_at(phase, $sformatf("%s, next wake", what));
        #2000;
    endtask

    // Internal refresh from the awake state, aborted on the given clock after the one that raises
    // bg_on (1 and 2 abort before bg_on can rise, then come the start-up count, the coarse and fine
    // parts, the four hold moves and the settling count). bg_on and bg_fast must fall at the EN pin
    // and every other output two to three clocks later, on the abort clock.
    task automatic internal_abort_at(input int clocks, input realtime phase, input string what,
                                     input bit cold = 1'b0);
        realtime start_edge, en_fell;
        int hold_clock, fast_clock, samp_rises, ready_rises, hold_rises, bandgap_rises, guard_rises, read_rises;
        logic [OUTPUTS-1:0] outs_before, outs_after;
        bit bandgap_was_on, fast_was_on, stayed_low;

        fast_clock = BG_START_CLOCKS + (cold ? FIRST_COARSE_CLOCKS : COARSE_CLOCKS);
        hold_clock = fast_clock + FINE_CLOCKS;
        samp_rises = rises[SAMP];
        ready_rises = rises[READY];
        hold_rises = ready_hold_rises;
        bandgap_rises = rises[BG_ON];
        guard_rises = rises[GUARD];
        read_rises = rises[READ];

        // bg_on rises on the third clock after REFRESH, and the EN pin reaches the state machine
        // three clocks after it falls.
        @(posedge CLK);
        start_edge = $realtime + 3 * PERIOD;
        #40;
        fork pulse_refresh(600.0); join_none

        // Abort
        repeat (clocks) @(posedge CLK);
        #(phase);
        outs_before = outs;
        EN = 1'b0;
        en_fell = $realtime;
        #0.01;
        outs_after = outs;
        bandgap_was_on = outs_before[BG_ON];
        fast_was_on = outs_before[BG_FAST];
        check(bandgap_was_on == (clocks >= 3 && clocks <= hold_clock + 6) &&
              fast_was_on == (clocks >= 3 && clocks <= fast_clock + 2),
              $sformatf("%s: bg_on %b and bg_fast %b before the EN edge", what, bandgap_was_on, fast_was_on));
        check(!bg_on && !bg_fast && bias_on && buf_on && !ready,
              $sformatf("%s: bandgap off, enables held at the EN edge", what));
        check(((outs_before ^ outs_after) & ~AT_PIN) == '0,
              $sformatf("%s: outputs %b to %b at the EN edge, only bg_on, bg_fast and READY may move", what,
                        outs_before, outs_after));

        wait_fall(BIAS, 2000.0, what);
        #0.01;
        check_time(fell[BIAS] - start_edge, clocks * PERIOD, clocks * PERIOD, $sformatf("%s: bg_on clock to abort", what));
        check_time(fell[BIAS] - en_fell, 500.0, 750.0, $sformatf("%s: EN to bias off", what));
        if (bandgap_was_on)
            check_time(fell[BG_ON] - en_fell, 0.0, 0.0, $sformatf("%s: EN to bg_on off", what));
        if (fast_was_on)
            check_time(fell[BG_FAST] - en_fell, 0.0, 0.0, $sformatf("%s: EN to bg_fast off", what));
        check(rises[BG_ON] == bandgap_rises + (clocks >= 3 ? 1 : 0),
              $sformatf("%s: bg_on rises %0d times", what, rises[BG_ON] - bandgap_rises));
        check(rises[SAMP] == samp_rises + (clocks > BG_START_CLOCKS ? 1 : 0),
              $sformatf("%s: samp closes %0d times", what, rises[SAMP] - samp_rises));
        check_rest($sformatf("%s: at the abort", what));
        if (rises[GUARD] != guard_rises)
            check(fell[GUARD] == fell[BIAS], $sformatf("%s: guard opens with bias_on", what));
        if (rises[READ] != read_rises)
            check(fell[READ] == fell[BIAS], $sformatf("%s: read opens with bias_on", what));
        check(dut.done === 1'b0 && internal, $sformatf("%s: done clear, internal kept", what));

        #6000;
        check_rest($sformatf("%s: after the abort", what));
        check(dut.done === 1'b0, $sformatf("%s: done still clear", what));
        check(rises[READY] == ready_rises && ready_hold_rises == hold_rises,
              $sformatf("%s: READY never rises", what));
        check(rises[BG_ON] == bandgap_rises + (clocks >= 3 ? 1 : 0), $sformatf("%s: bg_on stays off", what));
        expect_quiet_clock(2000.0, $sformatf("%s: asleep", what));

        // Wake without a refresh
        after_edge(phase);
        EN = 1'b1;
        #0.01;
        check(!bias_on && !buf_on && !read && !bg_on, $sformatf("%s: enables and bandgap stay off on wake", what));
        stayed_low = 1'b1;
        repeat (40) begin
            @(negedge CLK);
            if (ready || read || bias_on || guard || bg_on || bg_fast || dut.done) stayed_low = 1'b0;
        end
        check(stayed_low, $sformatf("%s: READY, read, bias_on, guard, bandgap and done stay low on wake", what));

        // Refresh, sleep and wake
        refresh_checked($sformatf("%s, next refresh", what), cold);
        #2000;
        sleep_at(110.0, $sformatf("%s, next sleep", what));
        #2000;
        wake_at(phase, $sformatf("%s, next wake", what));
        #2000;
    endtask

    task automatic expect_quiet_clock(input realtime window, input string what);
        int count_before, phase_before, flags_before;
        count_before = gated_edges;
        phase_before = phase_edges;
        flags_before = flag_edges;
        #(window);
        check(gated_edges == count_before && phase_edges == phase_before && flag_edges == flags_before,
              $sformatf("%s: %0d register, %0d prescaler and %0d flag clock edges while idle", what,
                        gated_edges - count_before, phase_edges - phase_before, flag_edges - flags_before));
    endtask

    // SEQUENCE
    initial begin
        realtime en_rose, refresh_rose;
        int samp_rises, guard_rises, ready_rises, bandgap_rises;
        bit stayed_low;

        phases = '{1.0, PERIOD - 1.0, 60.0, 125.0, 190.0, 0.01, PERIOD - 0.01};
        names = '{"ready", "read", "trim_apply", "tgt", "guard", "samp", "buf_on", "bias_on", "internal",
                  "bg_fast", "bg_on"};

        // Reset
        RST_N = 1'b0;
        EN = 1'b0;
        REFRESH = 1'b0;
        MODE = 1'b0;
        #1;
        watching = 1'b1;
        #999;
        check_rest("reset");
        check(internal === 1'b0, "reset: internal clear");
        #13 RST_N = 1'b1;
        #2000;
        check_rest("after reset");
        check(internal === 1'b0, "after reset: internal clear");

        // Enable before any refresh
        after_edge(90.0);
        EN = 1'b1;
        #3000;
        expect_quiet_clock(10000.0, "enabled, not programmed");
        check(!bias_on && !buf_on && !read && !ready && !samp, "enabled, not programmed: stays at rest");

        // First refresh, aborted after 20 us
        // It samples for 32 us, so it is still sampling, and the next refresh is long as well.
        after_edge(70.0);
        fork pulse_refresh(600.0); join_none
        wait_rise(SAMP, 2000.0, "first refresh aborted");
        #20000;
        check(samp, "first refresh aborted: still sampling 20 us in");
        EN = 1'b0;
        #1000;
        check_rest("first refresh aborted");
        check(dut.done === 1'b0, "first refresh aborted: done clear");
        after_edge(90.0);
        EN = 1'b1;
        #3000;

        // First refresh
        refresh_checked("first refresh", 1'b1);
        expect_quiet_clock(5000.0, "awake");

        // Sleep entry, then wake at several phases
        sleep_at(60.0, "sleep");
        expect_quiet_clock(5000.0, "asleep");
        for (int k = 0; k < 7; k++) begin
            wake_at(phases[k], $sformatf("EN %0g ns after CLK", phases[k]));
            #2000;
            sleep_at(phases[(k + 2) % 7], $sformatf("sleep %0d", k));
            #2000;
        end

        // EN dropped during a wake, before READY
        // The last two leave the wake count on the clock that would have raised READY.
        wake_abort_at(3, 60.0, "wake abort, first count clock");
        #2000;
        wake_abort_at(8, 190.0, "wake abort, mid count");
        #2000;
        wake_abort_at(GUARD_CLOCKS - 2, 125.0, "wake abort, seen on the guard clock");
        #2000;
        wake_abort_at(GUARD_CLOCKS - 1, PERIOD - 1.0, "wake abort, seen after the guard clock");
        #2000;
        wake_abort_at(GUARD_CLOCKS + 1, 1.0, "wake abort, guard closed at the EN edge");
        #2000;
        wake_abort_at(16, 1.0, "wake abort, last count clock early");
        #2000;
        wake_abort_at(16, PERIOD - 1.0, "wake abort, last count clock late");
        expect_quiet_clock(5000.0, "asleep after wake abort");
        wake_at(125.0, "EN 125 ns after CLK, after wake abort");
        #2000;
        sleep_at(60.0, "sleep after wake abort");
        #2000;

        // Refresh from the awake state, with a second REFRESH ignored
        wake_at(30.0, "EN 30 ns after CLK, then REFRESH");
        #1000;
        fork
            begin
                wait (samp);
                #4000;
                pulse_refresh(500.0);
            end
        join_none
        refresh_checked("refresh while awake");
        check_time(rose[SAMP] - fell[READ], PERIOD, PERIOD, "refresh while awake: read opens a clock before samp");

        // Refresh in a wake after its guards have closed
        sleep_at(160.0, "sleep before a wake with REFRESH");
        #2000;
        after_edge(60.0);
        EN = 1'b1;
        ready_rises = rises[READY];
        wait_rise(GUARD, 4000.0, "wake with REFRESH");
        refresh_checked("refresh after the guards closed in a wake");
        check(rises[READY] == ready_rises + 1, "refresh after the guards closed in a wake: READY rises once, after it");

        // Abort 8 us into sampling
        after_edge(70.0);
        fork pulse_refresh(600.0); join_none
        wait_rise(SAMP, 2000.0, "abort");
        #8000;
        EN = 1'b0;
        #0.01;
        check(!ready, "abort: READY falls with EN");
        #1000;
        check_rest("abort");
        check(dut.done === 1'b0, "abort: done clear");

        after_edge(20.0);
        EN = 1'b1;
        #0.01;
        check(!bias_on && !buf_on && !read, "wake after abort: enables stay off");
        stayed_low = 1'b1;
        repeat (40) begin
            @(negedge CLK);
            if (ready || read || bias_on || dut.done) stayed_low = 1'b0;
        end
        check(stayed_low, "wake after abort: READY, read, bias_on and done stay low");

        refresh_checked("refresh after abort");
        #2000;

        // EN dropped during START, the hold and the settling count
        refresh_abort_at(-65, 90.0, "abort at the first start clock");
        refresh_abort_at(-64, 200.0, "abort at samp close");
        refresh_abort_at(0, 125.0, "abort at the hold edge");
        refresh_abort_at(1, 1.0, "abort at guard close");
        refresh_abort_at(2, 60.0, "abort at trim apply");
        refresh_abort_at(3, 190.0, "abort at tgt open");
        refresh_abort_at(4, PERIOD - 1.0, "abort at read close");
        refresh_abort_at(5, 0.01, "abort at the first settling clock");
        refresh_abort_at(12, 125.0, "abort mid settling");
        refresh_abort_at(19, 60.0, "abort a clock before settling ends");
        refresh_abort_at(20, PERIOD - 0.01, "abort at the last settling clock");

        // REFRESH 10 ns after EN, EN captured a clock before REFRESH
        sleep_at(100.0, "sleep before capture orders");
        #2000;
        after_edge(PERIOD - 5.0);
        EN = 1'b1;
        #10 REFRESH = 1'b1;
        #800 REFRESH = 1'b0;
        check(en_sync_rose < refresh_sync_rose, "capture order EN first: EN synchronised first");
        wait_rise(SAMP, 2000.0, "capture order EN first");
        wait_rise(READY, 25000.0, "capture order EN first");
        sleep_at(10.0, "sleep after EN first");
        #2000;

        // REFRESH 10 ns after EN, EN captured a clock after REFRESH. The synchroniser sees EN low at
        // the edge that EN straddles, as when its first stage resolves low after a metastable capture.
        after_edge(PERIOD - 12.0);
        EN = 1'b1;
        force dut.EN = 1'b0;
        #10 REFRESH = 1'b1;
        #3;
        release dut.EN;
        #800 REFRESH = 1'b0;
        check(refresh_sync_rose < en_sync_rose, "capture order REFRESH first: REFRESH synchronised first");
        wait_rise(SAMP, 2000.0, "capture order REFRESH first");
        wait_rise(READY, 25000.0, "capture order REFRESH first");
        sleep_at(200.0, "sleep after REFRESH first");
        #2000;

        // REFRESH 10 ns after EN within one clock
        after_edge(20.0);
        EN = 1'b1;
        #10 REFRESH = 1'b1;
        #800 REFRESH = 1'b0;
        check(refresh_sync_rose == en_sync_rose, "capture order same clock: synchronised together");
        wait_rise(SAMP, 2000.0, "capture order same clock");
        wait_rise(READY, 25000.0, "capture order same clock");
        sleep_at(150.0, "sleep after same clock");
        #2000;

        // REFRESH captured two clocks before EN
        // A REFRESH edge synchronised while EN is low stays pending for two clocks. EN synchronised
        // two clocks after it still starts the refresh, and three clocks after it finds the edge
        // dropped and gives a plain wake.
        samp_rises = rises[SAMP];
        after_edge(20.0);
        fork pulse_refresh(800.0); join_none
        repeat (2) @(posedge CLK);
        #20 EN = 1'b1;
        wait_rise(SAMP, 2000.0, "pending two clocks");
        check_time(en_sync_rose - refresh_sync_rose, 2 * PERIOD, 2 * PERIOD,
                   "pending two clocks: EN synchronised after REFRESH");
        check(rises[SAMP] == samp_rises + 1, "pending two clocks: refresh started");
        wait_rise(READY, 25000.0, "pending two clocks");
        sleep_at(40.0, "sleep after pending two clocks");
        #2000;

        // REFRESH captured three clocks before EN
        samp_rises = rises[SAMP];
        after_edge(20.0);
        fork pulse_refresh(800.0); join_none
        repeat (3) @(posedge CLK);
        #20 EN = 1'b1;
        en_rose = $realtime;
        guard_rises = rises[GUARD];
        wait_rise(READY, 6000.0, "pending three clocks");
        check_time(en_sync_rose - refresh_sync_rose, 3 * PERIOD, 3 * PERIOD,
                   "pending three clocks: EN synchronised after REFRESH");
        check(rises[SAMP] == samp_rises && !samp, "pending three clocks: REFRESH dropped");
        check_time(rose[READY] - en_rose, 4500.0, 4750.0, "pending three clocks: plain wake");
        check_wake_guard(en_rose, guard_rises, "pending three clocks");
        sleep_at(110.0, "sleep after pending three clocks");
        #2000;

        // REFRESH with EN low is ignored, also when EN rises 2 us later
        samp_rises = rises[SAMP];
        after_edge(50.0);
        pulse_refresh(500.0);
        #1500;
        after_edge(80.0);
        EN = 1'b1;
        en_rose = $realtime;
        guard_rises = rises[GUARD];
        #3000;
        check(rises[SAMP] == samp_rises && !samp, "REFRESH with EN low: ignored");
        wait_rise(READY, 3000.0, "REFRESH with EN low");
        check_time(rose[READY] - en_rose, 4500.0, 4750.0, "REFRESH with EN low: plain wake");
        check_wake_guard(en_rose, guard_rises, "REFRESH with EN low");

        // REFRESH high through the start of a wake, then low for one clock
        // The rise that follows starts a refresh, at the same clock as from the awake state.
        #2000;
        sleep_at(90.0, "sleep before REFRESH low in a wake");
        #2000;
        REFRESH = 1'b1;
        #3000;
        after_edge(70.0);
        EN = 1'b1;
        samp_rises = rises[SAMP];
        ready_rises = rises[READY];
        repeat (7) @(posedge CLK);
        #40 REFRESH = 1'b0;
        #(PERIOD) REFRESH = 1'b1;
        refresh_rose = $realtime;
        wait_rise(SAMP, 2000.0, "REFRESH low in a wake");
        check_time(rose[SAMP] - refresh_rose, 5 * PERIOD - 40.0, 5 * PERIOD - 40.0,
                   "REFRESH low in a wake: REFRESH to samp");
        check(rises[SAMP] == samp_rises + 1 && rises[READY] == ready_rises,
              "REFRESH low in a wake: refresh before READY");
        #1000 REFRESH = 1'b0;
        wait_rise(READY, 25000.0, "REFRESH low in a wake");
        #2000;

        // MODE raised while awake
        // Nothing moves and the clock stays stopped until the next refresh reads it.
        #1000;
        MODE = 1'b1;
        expect_quiet_clock(4000.0, "MODE raised while awake");
        check(!internal && !bg_on && !bg_fast && ready, "MODE raised while awake: still external and ready");

        // Internal refresh
        refresh_checked("internal refresh while awake");
        expect_quiet_clock(5000.0, "awake after an internal refresh");
        sleep_at(70.0, "sleep after an internal refresh");
        expect_quiet_clock(5000.0, "asleep after an internal refresh");
        samp_rises = rises[SAMP];
        bandgap_rises = rises[BG_ON];
        wake_at(160.0, "wake after an internal refresh");
        check(rises[SAMP] == samp_rises && rises[BG_ON] == bandgap_rises && internal,
              "wake after an internal refresh: plain wake, bandgap off");
        #2000;
        sleep_at(20.0, "sleep before an internal refresh in a wake");
        #2000;
        after_edge(130.0);
        EN = 1'b1;
        refresh_checked("internal refresh in a wake");
        #2000;

        // MODE changed during a refresh
        // The refresh keeps the mode it started with, and the next one takes the new mode.
        fork
            begin
                wait (samp);
                #100_000;
                MODE = 1'b0;
            end
        join_none
        refresh_checked("internal refresh, MODE falls while sampling");
        check(internal, "MODE falls while sampling: internal kept");
        #2000;
        refresh_checked("external refresh after MODE fell");
        check_time(fell[INTERNAL] - rose[SAMP], -2 * PERIOD - 1.0, -2 * PERIOD + 1.0,
                   "external refresh after MODE fell: internal clears as the refresh starts");
        #2000;
        MODE = 1'b1;
        refresh_checked("internal refresh after MODE rose again");
        #2000;

        // EN dropped in each phase of an internal refresh
        internal_abort_at(1, 200.0, "internal abort before bg_on rises");
        internal_abort_at(3, 10.0, "internal abort, first start-up clock");
        internal_abort_at(40, 125.0, "internal abort, mid start-up");
        internal_abort_at(64, 60.0, "internal abort at samp close");
        internal_abort_at(65, PERIOD - 1.0, "internal abort, first coarse clock");
        internal_abort_at(100, 190.0, "internal abort, mid coarse");
        internal_abort_at(128, 1.0, "internal abort at bg_fast fall");
        internal_abort_at(130, 125.0, "internal abort, bg_fast falls at the pin");
        internal_abort_at(131, 60.0, "internal abort, first fine clocks");
        internal_abort_at(600, 0.01, "internal abort, mid fine");
        internal_abort_at(1128, 90.0, "internal abort at the hold edge");
        internal_abort_at(1129, 200.0, "internal abort at guard close");
        internal_abort_at(1130, 125.0, "internal abort at trim apply");
        internal_abort_at(1131, PERIOD - 0.01, "internal abort at tgt open");
        internal_abort_at(1132, 60.0, "internal abort at bg_on fall");
        internal_abort_at(1134, 190.0, "internal abort, bg_on falls at the pin in settling");
        internal_abort_at(1135, 1.0, "internal abort, bg_on already off");
        internal_abort_at(1140, 125.0, "internal abort, mid settling");
        internal_abort_at(1148, PERIOD - 1.0, "internal abort at the last settling clock");
        MODE = 1'b0;

        // Reset during a refresh
        after_edge(33.0);
        fork pulse_refresh(400.0); join_none
        wait_rise(SAMP, 2000.0, "reset during refresh");
        #2000;
        RST_N = 1'b0;
        #0.01;
        check_rest("reset during refresh");
        #500 RST_N = 1'b1;
        #3000;
        check_rest("after reset during refresh");
        check(dut.done === 1'b0, "after reset during refresh: done clear");

        // Cold internal refresh
        // An aborted first refresh leaves the next one long, and the one after that is short again.
        MODE = 1'b1;
        internal_abort_at(150, 60.0, "first internal refresh aborted in its coarse part", 1'b1);
        refresh_checked("second internal refresh after reset");

        // Reset during an internal refresh
        after_edge(33.0);
        fork pulse_refresh(400.0); join_none
        wait_rise(SAMP, 20000.0, "reset during internal refresh");
        #30000;
        RST_N = 1'b0;
        #0.01;
        check_rest("reset during internal refresh");
        check(internal === 1'b0, "reset during internal refresh: internal clear");
        #500 RST_N = 1'b1;
        #3000;
        check_rest("after reset during internal refresh");
        check(dut.done === 1'b0 && internal === 1'b0, "after reset during internal refresh: done and internal clear");

        watching = 1'b0;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        if (failures != 0 || unknown_bits != '0)
            $finish_and_return(1);
        $finish;
    end

    initial begin
        #40_000_000;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish_and_return(1);
    end

endmodule
