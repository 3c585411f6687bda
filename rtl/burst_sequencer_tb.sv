// Burst sequencer testbench

`timescale 1ns / 1ps

module burst_sequencer_tb;

    localparam real PERIOD_NS = 1000.0 / 52.0;

    // wake budget at the product setting
    localparam int  PRODUCT_SETTLE    = 4;
    localparam real EN_DRV_MIN_NS     = 115.0;
    localparam real EN_DRV_MAX_NS     = 135.0;
    localparam real BIAS_SETTLE_NS    = 100.0;
    localparam real ENVELOPE_NS       = 40.0;
    localparam real WAKE_LIMIT_NS     = 200.0;

    // output check after each edge, so that gate delays have passed
    localparam real CHECK_DELAY_NS    = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       burst_en = 1'b0;
    logic [2:0] settle = 3'(PRODUCT_SETTLE);
    wire        en_bias;
    wire        en_bias_n;
    wire        en_drv;
    wire        en_drv_n;
    wire        ready;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    burst_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .burst_en (burst_en),
        .settle   (settle),
        .en_bias  (en_bias),
        .en_bias_n(en_bias_n),
        .en_drv   (en_drv),
        .en_drv_n (en_drv_n),
        .ready    (ready)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    // Reference model
    // A cycle model on the free-running clock. It matches the gated design because the
    // clock gate passes every edge at which burst_en or the sequence is active.
    typedef enum int {IDLE, WAKE, BURST, STOP} mode_t;

    mode_t      mode = IDLE;
    logic [1:0] pipe = 2'b00;
    int         wake_edges = 0;

    function automatic int needed_edges();
        return (settle == 3'd0) ? 1 : int'(settle);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        logic request;
        if (!rst_n) begin
            mode = IDLE;
            pipe = 2'b00;
            wake_edges = 0;
        end else begin
            request = pipe[1];
            pipe = {pipe[0], burst_en};
            case (mode)
                IDLE:  if (request) begin
                           mode = WAKE;
                           wake_edges = 0;
                       end
                WAKE:  if (!request) mode = IDLE;
                       else begin
                           wake_edges++;
                           if (wake_edges >= needed_edges()) mode = BURST;
                       end
                BURST: if (!request) mode = STOP;
                STOP:  if (!request) mode = IDLE;
                       else begin
                           wake_edges = 1;
                           mode = (wake_edges >= needed_edges()) ? BURST : WAKE;
                       end
            endcase
        end
    end

    // Compare with the model
    realtime burst_en_changed = 0.0;
    always @(burst_en) burst_en_changed = $realtime;

    always @(posedge clk) begin
        #(CHECK_DELAY_NS);
        if (rst_n && $realtime > 2.0 * PERIOD_NS) begin
            checks++;
            if (en_drv !== (mode == BURST))
                fail($sformatf("en_drv %b, model in %s", en_drv, mode.name()));
            if (ready !== (mode == BURST))
                fail($sformatf("ready %b, model in %s", ready, mode.name()));
            if ($realtime - burst_en_changed > CHECK_DELAY_NS - 0.5
                && en_bias !== (burst_en | (mode != IDLE)))
                fail($sformatf("en_bias %b, burst_en %b, model in %s", en_bias, burst_en, mode.name()));
        end
    end

    // Count unknown outputs
    // Reset is first asserted at 1 ns, so every output must be known from 2 ns on.
    always #0.5 begin
        if ($realtime >= 2.0 && ($isunknown(en_bias) || $isunknown(en_bias_n) || $isunknown(en_drv)
                                 || $isunknown(en_drv_n) || $isunknown(ready))) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("UNKNOWN %0.3f ns: en_bias %b en_bias_n %b en_drv %b en_drv_n %b ready %b",
                         $realtime, en_bias, en_bias_n, en_drv, en_drv_n, ready);
        end
    end

    // Check the complements
    // Sampled half a nanosecond after any change, so the two buffers' skew is not counted.
    always @(en_bias or en_bias_n or en_drv or en_drv_n) begin
        #0.5;
        if ($realtime >= 2.0 && en_bias_n !== ~en_bias)
            fail($sformatf("en_bias_n %b with en_bias %b", en_bias_n, en_bias));
        if ($realtime >= 2.0 && en_drv_n !== ~en_drv)
            fail($sformatf("en_drv_n %b with en_drv %b", en_drv_n, en_drv));
    end

    // Check the enable order
    always @(negedge en_bias)
        if (en_drv === 1'b1) fail("en_bias fell while en_drv was high");

    always @(posedge en_drv)
        if (en_bias !== 1'b1) fail("en_drv rose while en_bias was low");

    // Model the bias and the envelope
    realtime bias_on_since = -1.0;
    realtime request_rose = -1.0;
    bit      timed_burst = 0;

    always @(en_bias) bias_on_since = (en_bias === 1'b1) ? $realtime : -1.0;

    always @(posedge en_drv) begin
        if (timed_burst) begin
            real delay;
            delay = $realtime - request_rose;
            if (delay < EN_DRV_MIN_NS || delay > EN_DRV_MAX_NS)
                fail($sformatf("en_drv %0.1f ns after burst_en, outside %0.0f to %0.0f ns",
                               delay, EN_DRV_MIN_NS, EN_DRV_MAX_NS));
            if (bias_on_since < 0.0 || $realtime - bias_on_since < BIAS_SETTLE_NS)
                fail("en_drv rose before the bias settled");
            if (delay + ENVELOPE_NS > WAKE_LIMIT_NS)
                fail($sformatf("wake of %0.1f ns", delay + ENVELOPE_NS));
        end
    end

    // Watch the gated clock
    int gated_edges = 0;
    always @(posedge dut.gated_clk) gated_edges++;

    // Stimulus sets
    real pulse_widths[8] = '{1.0, 2.0, 3.0, 5.0, 8.0, 12.0, 18.0, 25.0};
    real gap_widths[5]   = '{2.0, 5.0, 10.0, 20.0, 50.0};
    int  reset_points[3] = '{3, 5, 9};

    // Stimulus helpers
    // burst_en never moves on a clock edge, because the model and the design would then
    // race for the same sample. Requests drop 3.3 ns after an edge instead.
    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_phase(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
    endtask

    task automatic expect_sleep(input string label);
        int edges_before;
        if (en_bias !== 1'b0 || en_drv !== 1'b0 || ready !== 1'b0)
            fail($sformatf("%s: not asleep (en_bias %b en_drv %b ready %b)", label, en_bias, en_drv, ready));
        edges_before = gated_edges;
        wait_edges(4);
        if (gated_edges != edges_before)
            fail($sformatf("%s: %0d gated clock edges in sleep", label, gated_edges - edges_before));
    endtask

    task automatic timed_burst_at(input real offset_ns, input real length_ns);
        at_phase(offset_ns);
        timed_burst = 1;
        request_rose = $realtime;
        burst_en = 1'b1;
        #(length_ns);
        if (en_drv !== 1'b1) fail($sformatf("no en_drv after %0.0f ns of burst_en", length_ns));
        burst_en = 1'b0;
        wait_edges(2);
        if (en_drv !== 1'b1 || en_bias !== 1'b1) fail("enables dropped before the synchroniser");
        wait_edges(1);
        #(CHECK_DELAY_NS);
        if (en_drv !== 1'b0 || en_bias !== 1'b1) fail("en_drv not cleared ahead of en_bias");
        wait_edges(1);
        #(CHECK_DELAY_NS);
        if (en_bias !== 1'b0) fail("en_bias not cleared one edge after en_drv");
        timed_burst = 0;
        wait_edges(1);
        expect_sleep("after timed burst");
    endtask

    initial begin
        real offset;

        // Reset with the clock running
        #1.0 rst_n = 1'b0;
        wait_edges(2);
        burst_en = 1'b1;
        wait_edges(3);
        if (en_drv !== 1'b0 || ready !== 1'b0 || en_bias !== 1'b1) fail("outputs wrong in reset with burst_en high");
        burst_en = 1'b0;
        #3.0;
        if (en_bias !== 1'b0) fail("en_bias wrong in reset with burst_en low");
        #7.3 rst_n = 1'b1;
        wait_edges(3);
        expect_sleep("after reset");
        $display("reset: done, %0d failures", failures);

        // Burst at every clock phase
        for (offset = 0.3; offset < PERIOD_NS; offset += 1.0)
            timed_burst_at(offset, 400.0);
        $display("phases: done, %0d failures", failures);

        // Sweep the settle count
        // en_drv must rise at the edge 3 + settle after burst_en (4 for a settle of 0),
        // two for the synchroniser and one for the active state.
        for (int value = 0; value < 8; value++) begin
            int edges;
            settle = 3'(value);
            at_phase(4.1);
            burst_en = 1'b1;
            edges = 0;
            while (en_drv !== 1'b1 && edges < 14) begin
                @(posedge clk);
                edges++;
                #(CHECK_DELAY_NS);
            end
            if (edges != 3 + ((value == 0) ? 1 : value))
                fail($sformatf("settle %0d: en_drv after %0d edges, expected %0d",
                               value, edges, 3 + ((value == 0) ? 1 : value)));
            wait_edges(14 - edges);
            #3.3 burst_en = 1'b0;
            wait_edges(6);
            expect_sleep($sformatf("after settle %0d", value));
        end
        settle = 3'(PRODUCT_SETTLE);
        $display("settle: done, %0d failures", failures);

        // Short pulses at every clock phase
        foreach (pulse_widths[w])
            for (offset = 0.3; offset < PERIOD_NS; offset += 1.0) begin
                at_phase(offset);
                burst_en = 1'b1;
                #(pulse_widths[w]);
                burst_en = 1'b0;
                wait_edges(6);
                expect_sleep($sformatf("after a %0.0f ns pulse at %0.1f ns", pulse_widths[w], offset));
            end
        $display("pulses: done, %0d failures", failures);

        // Full burst after an aborted request
        // A pulse that reaches the synchroniser must not leave ones behind the stopped
        // clock, or the next wake comes early and fails the en_drv window.
        foreach (pulse_widths[w])
            for (offset = 0.3; offset < PERIOD_NS; offset += 2.0) begin
                at_phase(offset);
                burst_en = 1'b1;
                #(pulse_widths[w] + PERIOD_NS);
                burst_en = 1'b0;
                wait_edges(6);
                expect_sleep($sformatf("after an aborted request of %0.0f ns at %0.1f ns",
                                       pulse_widths[w] + PERIOD_NS, offset));
                timed_burst_at(offset + 1.0 < PERIOD_NS ? offset + 1.0 : offset, 400.0);
            end
        $display("aborted requests: done, %0d failures", failures);

        // Return of the request after short gaps
        foreach (gap_widths[g]) begin
            at_phase(7.7);
            burst_en = 1'b1;
            wait_edges(10);
            #3.1 burst_en = 1'b0;
            #(gap_widths[g]) burst_en = 1'b1;
            wait_edges(12);
            if (en_drv !== 1'b1) fail($sformatf("no en_drv after a %0.0f ns gap", gap_widths[g]));
            #3.3 burst_en = 1'b0;
            wait_edges(6);
            expect_sleep($sformatf("after a %0.0f ns gap", gap_widths[g]));
        end
        $display("gaps: done, %0d failures", failures);

        // Reset in the wake and in the burst
        foreach (reset_points[r]) begin
            at_phase(11.2);
            burst_en = 1'b1;
            wait_edges(reset_points[r]);
            #2.4 rst_n = 1'b0;
            #1.0;
            if (en_drv !== 1'b0 || ready !== 1'b0 || en_bias !== 1'b1)
                fail($sformatf("outputs wrong in reset after %0d edges", reset_points[r]));
            #(PERIOD_NS * 1.5) rst_n = 1'b1;
            wait_edges(12);
            if (en_drv !== 1'b1) fail($sformatf("no en_drv after reset at %0d edges", reset_points[r]));
            #3.3 burst_en = 1'b0;
            wait_edges(6);
            expect_sleep($sformatf("after reset at %0d edges", reset_points[r]));
        end
        $display("resets: done, %0d failures", failures);

        if (checks < 1000) fail($sformatf("only %0d model comparisons", checks));
        $display("model comparisons: %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0 && unknown_outputs == 0) $display("BENCH PASS");
        else $display("BENCH FAIL");
        $finish;
    end

    // Stop a hung run
    initial begin
        #1ms;
        $display("FAIL watchdog");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("BENCH FAIL");
        $finish;
    end

endmodule
