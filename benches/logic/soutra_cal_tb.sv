// Calibration logic self-checking bench
`timescale 1ns / 1ps

module soutra_cal_tb;

    localparam real PERIOD = 20.0;
    localparam real HALF = PERIOD / 2.0;
    localparam int DONE_LIMIT = 64;
    localparam int TRIALS = 5;
    localparam real SLOWEST_DECISION_NS = 24.0;
    // The logic reads cmp on the rising edge 1.5 periods after the window closes.
    localparam real READ_NS = 1.5 * PERIOD;
    localparam real SETTLED = 0.001;
    localparam int PRINTED_FAILURES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp;
    logic [4:0] code;
    logic       done, pre, step, chop, win, cal_en;

    soutra_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .cmp    (cmp),
        .code   (code),
        .done   (done),
        .pre    (pre),
        .step   (step),
        .chop   (chop),
        .win    (win),
        .cal_en (cal_en)
    );

    replica_model model (
        .win    (win),
        .cal_en (cal_en),
        .code   (code),
        .cmp    (cmp)
    );

    // clock with a hold
    bit clock_running = 1'b1;

    always begin
        #(HALF);
        if (clock_running)
            clk = ~clk;
    end

    // check bookkeeping
    int    failures = 0;
    int    checks = 0;
    string scene = "start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED_FAILURES)
                $display("FAIL %s: %s (%0.3f ns)", scene, what, $realtime);
        end
    endtask

    // Icarus gives a wrong $isunknown on a concatenation, so the parity is tested instead.
    function automatic bit known(input logic [10:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    function automatic bit near(input real a, input real b);
        return a - b < SETTLED && b - a < SETTLED;
    endfunction

    // edges since reset release
    int  edges = 0;
    real rise_clk = 0.0;
    real fall_clk = 0.0;
    bit  released = 1'b0;
    bit  asserted = 1'b0;

    always @(posedge clk) begin
        edges++;
        rise_clk = $realtime;
    end

    always @(negedge clk)
        fall_clk = $realtime;

    // every output known once reset has been asserted
    always @(clk) begin
        #(SETTLED);
        if (asserted)
            check(known({code, done, pre, step, chop, win, cal_en}), "an output is x or z");
    end

    // replica timing
    bit         timing_on = 1'b1;
    int         windows = 0;
    logic [4:0] window_codes [0:7];
    real        pre_fall = 0.0;
    real        win_rise = 0.0;
    real        win_fall = 0.0;
    real        step_rise = 0.0;
    real        cal_en_rise = -1.0;
    int         cal_en_edge = -1;
    real        first_pre = -1.0;
    real        first_other = -1.0;
    real        pre_rise = 0.0;
    real        code_move = -1.0;
    int         first_window_edge = -1;

    always @(negedge pre)
        pre_fall = $realtime;

    always @(posedge pre) begin
        pre_rise = $realtime;
        if (released && first_pre < 0.0)
            first_pre = $realtime;
    end

    always @(posedge cal_en) begin
        if (released && cal_en_rise < 0.0) begin
            cal_en_rise = $realtime;
            cal_en_edge = edges;
        end
    end

    always @(code or done or step or chop or win) begin
        if (released && (^code) !== 1'bx && first_other < 0.0 && rst_n && !pd)
            first_other = $realtime;
    end

    always @(posedge win) begin
        win_rise = $realtime;
        if (released && first_window_edge < 0)
            first_window_edge = edges;
        if (timing_on) begin
            check(near(win_rise, fall_clk) && clk === 1'b0, "win rises on a falling clock edge");
            check(win_rise - pre_rise > 4.0 * PERIOD - SETTLED, "precharge shorter than four periods");
            if (code_move > 0.0)
                check(win_rise - code_move > 2.5 * PERIOD - SETTLED, "window opens sooner than 2.5 periods after the code moves");
        end
    end

    always @(posedge step) begin
        step_rise = $realtime;
        if (timing_on) begin
            check(near(rise_clk, step_rise), "step rises on a rising clock edge");
            check(near(pre_fall, step_rise - HALF), "pre falls on the falling edge before the step");
            check(near(win_rise, step_rise - HALF), "win rises as pre falls");
            check(pre === 1'b0 && win === 1'b1, "pre low and win high through the step");
        end
    end

    always @(negedge step)
        if (timing_on && rst_n && !pd)
            check(near($realtime - step_rise, PERIOD), "step lasts one period");

    always @(posedge chop)
        if (timing_on)
            check(near($realtime, step_rise + HALF), "chop rises at the falling edge inside the step");

    always @(negedge win) begin
        if (rst_n && !pd) begin
            win_fall = $realtime;
            if (windows < 8)
                window_codes[windows] = code;
            windows++;
            if (timing_on)
                check(near(win_fall - win_rise, 2.0 * PERIOD), "win is high two whole periods");
        end
    end

    always @(negedge chop)
        if (timing_on && rst_n && !pd)
            check(near($realtime, win_fall + PERIOD), "chop stays high one period after the window");

    // code moves only while the capacitors precharge
    always @(code) begin
        if (released && rst_n && !pd)
            code_move = $realtime;
        #(SETTLED);
        if (released && rst_n && !pd) begin
            check(pre === 1'b1 && win === 1'b0, "code moves outside the precharge");
        end
    end

    // done and what follows it
    int         done_edge = -1;
    logic [4:0] held;

    always @(posedge done) begin
        done_edge = edges;
        #(SETTLED);
        held = code;
        check(cal_en === 1'b0, "cal_en falls as done rises");
    end

    // reference search, MSB first
    // Returns the code of trial stop, or the held code when stop is TRIALS. A forced trial takes
    // the given decision whatever the target.
    function automatic int reference(input real target, input int stop, input int forced, input bit forced_over);
        int kept;
        int candidate;
        bit over;

        kept = 0;
        for (int k = 0; k < TRIALS; k++) begin
            candidate = kept + (16 >> k);
            if (k == stop)
                return candidate;
            over = candidate > target;
            if (k == forced)
                over = forced_over;
            if (!over)
                kept = candidate;
        end
        return kept;
    endfunction

    // nearest code at or below the target
    // A target exactly on a code holds that code, because cmp is high only for a code above it.
    function automatic int code_below(input real target);
        int best;

        best = 0;
        for (int c = 0; c < 32; c++)
            if (c <= target)
                best = c;
        return best;
    endfunction

    // Icarus pads a choice of string literals to the longer one, so names come from here.
    function automatic string source_name(input int source);
        if (source)
            return "pd";
        return "rst_n";
    endfunction

    function automatic string level_name(input int level);
        if (level)
            return "high";
        return "low";
    endfunction

    // reset values
    task automatic check_reset(input string what);
        check(code === 5'b10000 && done === 1'b0 && pre === 1'b0 && step === 1'b0 && chop === 1'b0
              && win === 1'b0 && cal_en === 1'b0, what);
    endtask

    // assert reset or power-down at once
    task automatic assert_reset(input bit by_pd);
        if (by_pd)
            pd = 1'b1;
        else
            rst_n = 1'b0;
        asserted = 1'b1;
        released = 1'b0;
        #(SETTLED);
        check_reset({"outputs not reset as ", source_name(by_pd), " is asserted"});
    endtask

    // keep reset for some periods
    task automatic hold_reset(input int periods);
        repeat (periods) begin
            @(posedge clk);
            #(SETTLED);
            check_reset("outputs leave reset while it is asserted");
            @(negedge clk);
            #(SETTLED);
            check_reset("outputs leave reset while it is asserted");
        end
    endtask

    // release reset a set time after a rising edge
    task automatic release_reset(input real after_edge);
        @(posedge clk);
        #(after_edge);
        windows = 0;
        done_edge = -1;
        cal_en_rise = -1.0;
        cal_en_edge = -1;
        first_pre = -1.0;
        first_other = -1.0;
        first_window_edge = -1;
        code_move = -1.0;
        edges = 0;
        released = 1'b1;
        rst_n = 1'b1;
        pd = 1'b0;
    endtask

    // start a search from reset
    task automatic start(input real target, input real after_edge);
        model.target = target;
        assert_reset(1'b0);
        hold_reset(2);
        release_reset(after_edge);
    endtask

    // wait for done, then check the search
    // Any forced trial may have gone either way, so both searches are accepted.
    task automatic finish(input real target, input int forced, input bit near_edge_release);
        int  expected;
        int  other;
        int  taken;
        bit  trials_ok;
        bit  edge_ok;

        while (done !== 1'b1 && edges <= DONE_LIMIT + 16)
            @(posedge clk);
        #(SETTLED);

        check(done === 1'b1, "done never rises");
        check(done_edge >= 0 && done_edge <= DONE_LIMIT, $sformatf("done after %0d periods", done_edge));
        check(windows == TRIALS, $sformatf("%0d windows in the search", windows));

        // first outputs out of reset
        edge_ok = cal_en_edge == 3 || (near_edge_release && cal_en_edge == 4);
        check(edge_ok, $sformatf("cal_en rises on rising edge %0d after release", cal_en_edge));
        if (timing_on)
            check(near(first_pre, cal_en_rise + HALF), "pre rises on the falling edge after cal_en");
        check(first_other > cal_en_rise, "an output leaves reset before cal_en");
        check(first_window_edge >= cal_en_edge + 18, $sformatf("first window opens after rising edge %0d", first_window_edge));

        // trial codes against the reference
        taken = 0;
        if (forced >= 0 && forced < TRIALS - 1 && windows > forced + 1)
            taken = window_codes[forced + 1] == reference(target, forced + 1, forced, 1'b1);
        else if (forced == TRIALS - 1)
            taken = held == reference(target, TRIALS, forced, 1'b1);
        trials_ok = 1'b1;
        for (int k = 0; k < TRIALS && k < windows; k++)
            if (window_codes[k] !== 5'(reference(target, k, forced, taken)))
                trials_ok = 1'b0;
        check(trials_ok, "trial codes differ from the reference search");

        expected = reference(target, TRIALS, forced, taken);
        if (forced < 0)
            check(expected == code_below(target), "reference search misses the code below the target");
        check(held === 5'(expected), $sformatf("held code %0d, expected %0d", held, expected));
        other = reference(target, TRIALS, forced, !taken);

        if (forced < 0)
            $display("target %0.1f held code %0d, done after %0d periods", target, held, done_edge);
        else
            $display("target %0.1f trial %0d held code %0d (%0d with the other decision), done after %0d periods",
                     target, forced, held, other, done_edge);
    endtask

    // watch the outputs after done
    task automatic after_done(input int periods);
        @(negedge clk);
        repeat (periods) begin
            @(posedge clk);
            #(SETTLED);
            check(code === held && done === 1'b1, "code or done moves after done");
            check(!cal_en && !pre && !step && !chop && !win, "replica outputs active after done");
            @(negedge clk);
            #(SETTLED);
            check(code === held && done === 1'b1, "code or done moves after done");
            check(!cal_en && !pre && !step && !chop && !win, "replica outputs active after done");
        end
    endtask

    // one whole search
    task automatic search(input real target, input real after_edge, input bit near_edge_release);
        start(target, after_edge);
        finish(target, -1, near_edge_release);
        after_done(6);
    endtask

    // stop the clock at one level
    task automatic hold_clock(input int at_edge, input bit level, input int periods);
        while (edges < at_edge)
            @(posedge clk);
        if (!level)
            @(negedge clk);
        clock_running = 1'b0;
        #(periods * PERIOD - 3.0);
        clock_running = 1'b1;
    endtask

    // watchdog
    initial begin
        #(20_000_000.0);
        $display("FAIL watchdog: the bench ran out of time");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin : cases
        real target;
        real offset;
        int  points [0:16];
        int  holds [0:14];
        real targets [0:6];
        real delta [0:6];

        // Reset is first asserted after time zero, so that its edge reaches the flops.
        model.set_decision(SLOWEST_DECISION_NS);
        #(1.0);

        // every code and the half codes between
        scene = "targets";
        $display("targets from -0.5 to 31.5 codes, decision after %0.1f ns", SLOWEST_DECISION_NS);
        for (int half_codes = -1; half_codes <= 63; half_codes++) begin
            target = half_codes / 2.0;
            search(target, 3.7, 1'b0);
        end

        // fast and late comparator
        targets = '{0.0, 7.5, 15.0, 15.5, 16.0, 23.5, 31.0};
        foreach (delta[i])
            delta[i] = 0.0;
        scene = "fast comparator";
        $display("decision after 1 ns");
        model.set_decision(1.0);
        foreach (targets[i])
            search(targets[i], 3.7, 1'b0);
        scene = "late comparator";
        $display("decision after %0.1f ns", READ_NS - 1.0);
        model.set_decision(READ_NS - 1.0);
        foreach (targets[i])
            search(targets[i], 3.7, 1'b0);
        model.set_decision(SLOWEST_DECISION_NS);

        // release at points of the period
        scene = "release";
        $display("reset released across the period");
        foreach (targets[i]) begin
            offset = i * PERIOD / 6.0 + 0.5;
            search(targets[i], offset, 1'b0);
        end
        scene = "release near the edge";
        $display("reset released near a rising edge");
        delta = '{-0.3, -0.1, -0.01, 0.0, 0.01, 0.1, 0.3};
        foreach (delta[i])
            search(9.5 + i, delta[i] < 0.0 ? PERIOD + delta[i] : delta[i], 1'b1);

        // reset and power-down inside a search
        points = '{0, 1, 2, 3, 12, 19, 21, 22, 23, 24, 25, 26, 30, 45, 57, 58, 70};
        for (int source = 0; source < 2; source++) begin
            foreach (points[i]) begin
                scene = $sformatf("%s after %0d periods", source_name(source), points[i]);
                start(4.5 + i, 3.7);
                while (edges < points[i])
                    @(posedge clk);
                #(0.37 * PERIOD);
                assert_reset(source);
                hold_reset(2);
                model.target = 27.0 - i;
                release_reset(7.1);
                finish(27.0 - i, -1, 1'b0);
                after_done(2);
            end
            $display("%s asserted at %0d points of a search", source_name(source), $size(points));
        end

        // a short reset pulse between edges
        scene = "short reset pulse";
        $display("short rst_n and pd pulses");
        for (int source = 0; source < 2; source++) begin
            start(11.0, 3.7);
            while (edges < 33)
                @(posedge clk);
            #(4.0);
            assert_reset(source);
            #(1.0);
            model.target = 20.5;
            release_reset(2.3);
            finish(20.5, -1, 1'b0);
            after_done(2);
        end

        // clock held inside a search
        timing_on = 1'b0;
        holds = '{1, 10, 19, 21, 22, 23, 24, 25, 26, 33, 50, 57, 58, 59, 62};
        for (int level = 0; level < 2; level++) begin
            foreach (holds[i]) begin
                scene = $sformatf("clock held %s at edge %0d", level_name(level), holds[i]);
                start(3.5 + 2 * i, 3.7);
                fork
                    hold_clock(holds[i], level, 3 + i % 5);
                    finish(3.5 + 2 * i, -1, 1'b0);
                join
                after_done(2);
            end
            $display("clock held %s at %0d points of a search", level_name(level), $size(holds));
        end
        timing_on = 1'b1;

        // cmp moving at the read edge
        delta = '{-0.3, -0.1, -0.01, 0.0, 0.01, 0.1, 0.3};
        for (int moving = 0; moving < 2; moving++) begin
            model.transition_ns = moving ? 0.2 : 0.0;
            for (int trial = 0; trial < TRIALS; trial++) begin
                foreach (delta[i]) begin
                    scene = $sformatf("cmp at the read edge %+0.2f ns, trial %0d", delta[i], trial);
                    model.set_decision(SLOWEST_DECISION_NS);
                    model.window_ns[trial] = READ_NS + delta[i];
                    start(13.5 + trial, 3.7);
                    finish(13.5 + trial, trial, 1'b0);
                    after_done(2);
                end
            end
            if (moving)
                $display("cmp moved through x at the read edge of every trial");
            else
                $display("cmp moved at the read edge of every trial");
        end
        model.transition_ns = 0.0;
        model.set_decision(SLOWEST_DECISION_NS);

        $display("%0d checks run", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
