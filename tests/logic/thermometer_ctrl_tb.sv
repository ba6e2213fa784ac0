// ============================================================================
// thermometer_ctrl_tb.sv   self-checking bench of the control logic
// ============================================================================

`timescale 1ns / 1ps

module thermometer_ctrl_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD        = 100.0;    // ns, 10 MHz
    localparam real RAMP_FULL     = 0.620;    // V at full count
    localparam real CMP_FALL      = 120.0;    // ns, comparator after ramp reset
    localparam real STEP_AFTER    = 20.0;     // ns, host drives after the edge
    localparam int  SETTLE_CLOCKS = 16;
    localparam int  RELEASE_EDGES = 2;        // reset synchroniser
    localparam int  FINE_FULL     = 1024;
    localparam int  FAST_FULL     = 256;
    localparam int  START_CLOCKS  = 32;       // START high from the wake's first clock
    localparam int  WAKE_CLOCKS   = 351;      // wake's first edge to its last
    localparam int  PD_EDGES      = 2;        // power-down synchroniser
    localparam int  WAKE_RELEASE  = 370;      // clocks from PD falling to the release

    // ------------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       enable = 1'b0;
    logic       range  = 1'b0;
    logic       cmp    = 1'b0;
    logic       pd     = 1'b0;
    logic [1:0] ch     = 2'd0;
    logic       ramp_rst;
    logic       ramp_fast;
    logic       pd_analog;
    logic [3:0] pd_core;
    logic [3:0] start_core;
    logic [3:0] sel;
    logic [1:0] code_ch;
    logic [9:0] code;
    logic       valid;
    logic       overflow;
    logic       underflow;

    thermometer_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .range      (range),
        .pd         (pd),
        .ch         (ch),
        .cmp        (cmp),
        .ramp_rst   (ramp_rst),
        .ramp_fast  (ramp_fast),
        .pd_analog  (pd_analog),
        .pd_core    (pd_core),
        .start_core (start_core),
        .sel        (sel),
        .code_ch    (code_ch),
        .code       (code),
        .valid      (valid),
        .overflow   (overflow),
        .underflow  (underflow)
    );

    always #(PERIOD / 2.0) clk = !clk;

    // ------------------------------------------------------------------------
    // Check counting
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Analog side: ramp and comparator
    // ------------------------------------------------------------------------

    // The ramp starts from 0 V when ramp_rst falls and rises at the slope that
    // ramp_fast selects; cmp rises when it passes vtemp. A negative vtemp
    // stands for a comparator that is already high while the ramp is reset.
    real vtemp         = 0.3;
    real vtemp_release = 0.0;

    function automatic real ramp_slope(input logic fast);
        ramp_slope = RAMP_FULL / ((fast ? FAST_FULL : FINE_FULL) * PERIOD);
    endfunction

    // One process drives cmp, and a new event cancels the one still pending.
    // A forked thread per event would be simpler, but Icarus 13 lets such
    // threads share the automatic variables of later calls.
    real  cmp_delay = 0.0;
    logic cmp_level = 1'b0;
    bit   cmp_restart;
    event cmp_update;

    task automatic drive_cmp(input logic level, input real delay);
        cmp_level = level;
        cmp_delay = delay;
        -> cmp_update;
    endtask

    always begin
        @(cmp_update);
        do begin
            cmp_restart = 1'b0;
            fork
                begin
                    #(cmp_delay);
                    cmp = cmp_level;
                end
                begin
                    @(cmp_update);
                    cmp_restart = 1'b1;
                end
            join_any
            disable fork;
        end while (cmp_restart);
    end

    always @(negedge ramp_rst) begin
        if (ramp_rst === 1'b0) begin
            vtemp_release = vtemp;
            if (vtemp < 0.0)
                drive_cmp(1'b1, 0.0);
            else
                drive_cmp(1'b1, vtemp / ramp_slope(ramp_fast));
        end
    end

    always @(posedge ramp_rst) begin
        if (ramp_rst === 1'b1)
            drive_cmp(vtemp < 0.0, CMP_FALL);
    end

    always @(vtemp) begin
        if (ramp_rst === 1'b1)
            drive_cmp(vtemp < 0.0, 0.0);
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------

    // Host inputs and the reset state are taken at each rising edge and the
    // outputs that this edge produced are judged at the next falling edge.
    logic enable_at_edge   = 1'b0;
    logic range_at_edge    = 1'b0;
    logic reset_at_edge    = 1'b1;
    int   release_count    = 0;

    logic ramp_rst_last    = 1'b1;
    logic ramp_fast_last   = 1'b0;
    logic valid_last       = 1'b0;
    logic pd_analog_last   = 1'b0;
    int   settle_count     = 0;
    logic range_expected   = 1'b0;

    bit   pending          = 1'b0;
    int   ramp_clocks      = 0;
    int   expected_code    = 0;
    bit   expected_over    = 1'b0;
    bit   expected_under   = 1'b0;
    int   expected_clocks  = 0;

    int   codes            = 0;
    int   codes_on[4]      = '{0, 0, 0, 0};
    int   aborts           = 0;
    int   overflows        = 0;
    int   underflows       = 0;

    always @(posedge clk) begin
        enable_at_edge <= enable;
        range_at_edge  <= range;
        reset_at_edge  <= !rst_n || release_count < RELEASE_EDGES;
        if (!rst_n)
            release_count <= 0;
        else if (release_count < RELEASE_EDGES)
            release_count <= release_count + 1;
    end

    // ------------------------------------------------------------------------
    // Power-down model
    // ------------------------------------------------------------------------

    // The bench's own account of the sleep and the wake, stepped at each
    // rising edge from the values before it. An edge that sleeps, stays
    // asleep or runs the wake is a power edge, which the sequence checker
    // treats as an abort.
    typedef enum int {AWAKE, ASLEEP, WAKING} power_t;

    power_t power        = AWAKE;
    int     wake_clocks  = 0;
    logic   model_meta   = 1'b0;
    logic   model_sync   = 1'b0;
    bit     power_edge   = 1'b0;
    bit     gate_open    = 1'b1;

    // Channel model. CH is taken at the wake's first clock and on the
    // first two clocks of each reset phase (phase_clock 0 and 1); a new
    // or unsettled core is woken there, unless every core is still awake
    // from reset. An edge that starts or runs such a wake is a channel
    // edge; enable low aborts it and leaves the core unsettled.
    int     model_ch       = 0;
    bit     model_settled  = 1'b1;
    bit     model_all      = 1'b1;
    bit     channel_waking = 1'b0;
    int     channel_clocks = 0;
    bit     channel_edge   = 1'b0;
    int     phase_clock    = 0;
    int     channel_wakes  = 0;
    int     channel_aborts = 0;
    int     registrations  = 0;

    always @(posedge clk) begin
        if (!rst_n || release_count < RELEASE_EDGES) begin
            power      = AWAKE;
            power_edge = 1'b0;
            gate_open  = 1'b1;
            model_meta = 1'b0;
            model_sync = 1'b0;

            model_ch       = 0;
            model_settled  = 1'b1;
            model_all      = 1'b1;
            channel_waking = 1'b0;
            channel_edge   = 1'b0;
            phase_clock    = 0;
        end else begin
            channel_edge = 1'b0;
            if (model_sync) begin
                // sleep edge, or asleep
                model_settled  = 1'b0;
                model_all      = 1'b0;
                channel_waking = 1'b0;
                phase_clock    = 0;
            end else if (power == ASLEEP) begin
                // first clock of the wake
                model_ch      = ch;
                registrations = registrations + 1;
            end else if (power == WAKING) begin
                if (wake_clocks + 1 == WAKE_CLOCKS) begin
                    model_settled = 1'b1;
                    phase_clock   = 0;
                end
            end else if (channel_waking && !enable) begin
                channel_waking = 1'b0;
                phase_clock    = 0;
                channel_aborts = channel_aborts + 1;
            end else if (channel_waking) begin
                channel_edge   = 1'b1;
                channel_clocks = channel_clocks + 1;
                if (channel_clocks == WAKE_CLOCKS) begin
                    channel_waking = 1'b0;
                    model_settled  = 1'b1;
                    phase_clock    = 0;
                end
            end else if (!enable) begin
                phase_clock = 0;
            end else if (phase_clock <= 1) begin
                registrations = registrations + 1;
                if (!model_all && (ch != model_ch || !model_settled)) begin
                    model_ch       = ch;
                    model_settled  = 1'b0;
                    channel_waking = 1'b1;
                    channel_clocks = 0;
                    channel_edge   = 1'b1;
                    channel_wakes  = channel_wakes + 1;
                end else begin
                    model_ch    = ch;
                    model_all   = 1'b0;
                    phase_clock = phase_clock + 1;
                end
            end else begin
                // the checker sets phase_clock 1 at each valid
                phase_clock = 2;
            end

            gate_open  = !(power == ASLEEP && model_sync);
            power_edge = (power != AWAKE) || model_sync;
            if (model_sync) begin
                power = ASLEEP;
            end else if (power == ASLEEP) begin
                power       = WAKING;
                wake_clocks = 0;
            end else if (power == WAKING) begin
                wake_clocks = wake_clocks + 1;
                if (wake_clocks == WAKE_CLOCKS)
                    power = AWAKE;
            end
            model_sync = model_meta;
            model_meta = pd;
        end
    end

    // edges of the gated clock, compared with the model's gate
    int gated_edges = 0;
    int gated_last  = 0;

    always @(posedge dut.gated_clk)
        gated_edges = gated_edges + 1;

    task automatic expect_result();
        int  full;
        real counts;

        full   = range_expected ? FAST_FULL : FINE_FULL;
        counts = vtemp_release / (RAMP_FULL / full);

        expected_over  = 1'b0;
        expected_under = 1'b0;
        if (vtemp_release < 0.0) begin
            expected_code   = 0;
            expected_under  = 1'b1;
            expected_clocks = 2;
        end else if (counts >= full) begin
            expected_code   = full - 1;
            expected_over   = 1'b1;
            expected_clocks = full + 2;
        end else begin
            expected_code   = $rtoi($floor(counts));
            expected_clocks = expected_code + 3;
        end
    endtask

    // a bit test, because $isunknown of a concatenation of port variables
    // returns 1 for known values in Icarus 13
    function automatic int unknown_bits(input logic [29:0] bits);
        unknown_bits = 0;
        for (int i = 0; i < 30; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endfunction

    function automatic logic [3:0] one_hot(input int channel);
        one_hot = 4'b0001 << channel;
    endfunction

    function automatic bit is_one_hot(input logic [3:0] bits);
        is_one_hot = (bits === 4'b0001 || bits === 4'b0010 || bits === 4'b0100 || bits === 4'b1000);
    endfunction

    // outputs that sleep and wake must hold; ramp_fast falls at the sleep
    // edge and stays low through the wake
    logic [13:0] held_last = '0;
    logic [13:0] held;
    logic [1:0]  code_ch_last = '0;

    int   sleeps       = 0;
    int   fast_sleeps  = 0;
    int   sleep_aborts = 0;
    int   wakes        = 0;

    always @(negedge clk) begin
        check(unknown_bits({ramp_rst, ramp_fast, pd_analog, pd_core, start_core, sel, code_ch,
                            code, valid, overflow, underflow}) == 0, "outputs known");
        held = {code_ch, code, overflow, underflow};
        check(is_one_hot(sel), $sformatf("sel %b one-hot", sel));
        if (code_ch !== code_ch_last)
            check(valid === 1'b1, "code_ch changes only with valid");

        check(gated_edges - gated_last == (gate_open ? 1 : 0),
              $sformatf("%0d gated clock edges, gate %s", gated_edges - gated_last,
                        gate_open ? "open" : "closed"));
        gated_last = gated_edges;

        if (!rst_n || reset_at_edge) begin
            // reset values
            check(ramp_rst === 1'b1, "ramp_rst high in reset");
            check(ramp_fast === 1'b0 && code === 10'd0 && valid === 1'b0 &&
                  overflow === 1'b0 && underflow === 1'b0, "reset values");
            check(pd_analog === 1'b0 && start_core === 4'b0000, "awake in reset");
            check(pd_core === 4'b0000 && sel === 4'b0001 && code_ch === 2'd0,
                  "every core awake and channel 0 in reset");
            pending      = 1'b0;
            settle_count = 0;

        end else if (power_edge) begin
            // sleep, asleep or wake
            check(ramp_rst === 1'b1, "ramp_rst high asleep and in the wake");
            check(valid === 1'b0, "no valid asleep or in the wake");
            check(held === held_last, "code and flags held asleep and in the wake");
            check(ramp_fast === 1'b0 || power == AWAKE, "ramp_fast low asleep and in the wake");
            if (power == ASLEEP && pd_analog_last !== 1'b1 && ramp_fast_last === 1'b1)
                fast_sleeps = fast_sleeps + 1;
            case (power)
                ASLEEP: begin
                    check(pd_analog === 1'b1, "pd_analog high asleep");
                    check(start_core === 4'b0000, "start low asleep");
                    check(pd_core === 4'b1111, "every core asleep");
                    // idle state inside, which the ports do not show
                    check(dut.count === 10'd0 && dut.ramp_run === 1'b0 && dut.counting === 1'b0 &&
                          dut.channel_wake === 1'b0 && dut.settled === 1'b0,
                          "sequencer idle and no core settled asleep");
                end
                WAKING: begin
                    check(pd_analog === 1'b0, "pd_analog low in the wake");
                    check(start_core === (wake_clocks < START_CLOCKS ? one_hot(model_ch) : 4'b0000),
                          $sformatf("start %b at wake clock %0d", start_core, wake_clocks));
                end
                default: begin
                    check(pd_analog === 1'b0 && start_core === 4'b0000, "awake after the wake");
                end
            endcase
            if (power == ASLEEP && pd_analog_last !== 1'b1)
                sleeps = sleeps + 1;
            if (power == WAKING && wake_clocks == 0)
                wakes = wakes + 1;
            if (pending)
                sleep_aborts = sleep_aborts + 1;
            pending      = 1'b0;
            settle_count = 0;

        end else if (channel_edge) begin
            // wake of a new or unsettled core, between conversions
            check(ramp_rst === 1'b1, "ramp_rst high in a channel wake");
            check(valid === 1'b0, "no valid in a channel wake");
            check(held === held_last && ramp_fast === ramp_fast_last,
                  "code, flags and ramp_fast held in a channel wake");
            check(pd_analog === 1'b0, "pd_analog low in a channel wake");
            check(start_core === (channel_clocks < START_CLOCKS ? one_hot(model_ch) : 4'b0000),
                  $sformatf("start %b at channel wake clock %0d", start_core, channel_clocks));
            check(!pending, "a channel wake only between conversions");
            pending      = 1'b0;
            settle_count = 0;

        end else if (!enable_at_edge) begin
            // idle or abort
            check(ramp_rst === 1'b1, "ramp_rst high while enable low");
            check(valid === 1'b0, "no valid while enable low");
            if (pending)
                aborts = aborts + 1;
            pending      = 1'b0;
            settle_count = 0;

        end else begin
            if (valid === 1'b1) begin
                check(pending, "valid only for a running conversion");
                check(valid_last !== 1'b1, "valid one clock wide");
                check(ramp_rst === 1'b1, "ramp reset with valid");
                if (pending) begin
                    check(code === expected_code[9:0],
                          $sformatf("code %0d, expected %0d", code, expected_code));
                    check(overflow === expected_over,
                          $sformatf("overflow %b, expected %b", overflow, expected_over));
                    check(underflow === expected_under,
                          $sformatf("underflow %b, expected %b", underflow, expected_under));
                    check(ramp_clocks + 1 == expected_clocks,
                          $sformatf("valid %0d clocks after the release, expected %0d",
                                    ramp_clocks + 1, expected_clocks));
                    check(code_ch === model_ch[1:0],
                          $sformatf("code_ch %0d, expected %0d", code_ch, model_ch));
                    codes      = codes + 1;
                    codes_on[code_ch] = codes_on[code_ch] + 1;
                    overflows  = overflows + overflow;
                    underflows = underflows + underflow;
                end
                pending = 1'b0;

                // the sequencer's count is SETTLE_FIRST after the code edge
                phase_clock = 1;
            end

            if (ramp_rst === 1'b1) begin
                settle_count = settle_count + 1;
                if (settle_count == 1)
                    range_expected = range_at_edge;

            end else if (ramp_rst_last === 1'b1) begin
                // ramp released at E0
                check(settle_count == SETTLE_CLOCKS,
                      $sformatf("ramp reset %0d clocks, expected %0d",
                                settle_count, SETTLE_CLOCKS));
                check(ramp_fast === range_expected, "ramp_fast from the registered range");
                check(!pending, "one conversion at a time");
                expect_result();
                pending      = 1'b1;
                ramp_clocks  = 0;
                settle_count = 0;

            end else begin
                ramp_clocks = ramp_clocks + 1;
                check(pending, "ramp runs only in a conversion");
                check(ramp_clocks <= FINE_FULL + 2, "ramp ends by full scale");
            end
        end

        if (!(!rst_n || reset_at_edge || power_edge || channel_edge))
            check(pd_analog === 1'b0 && start_core === 4'b0000, "pd_analog and start low while awake");

        // only the registered core awake, once CH has been taken
        if (!(!rst_n || reset_at_edge)) begin
            check(sel === one_hot(model_ch), $sformatf("sel %b for channel %0d", sel, model_ch));
            if (power == ASLEEP)
                check(pd_core === 4'b1111, "every core asleep");
            else
                check(pd_core === (model_all ? 4'b0000 : ~one_hot(model_ch)),
                      $sformatf("pd_core %b for channel %0d", pd_core, model_ch));
        end

        // the sleep edge dumps the ramp, so ramp_fast may fall there
        if (ramp_fast !== ramp_fast_last && !(power == ASLEEP && pd_analog_last !== 1'b1))
            check(ramp_rst === 1'b1 && ramp_rst_last === 1'b1,
                  "ramp_fast changes only inside the ramp reset");

        ramp_rst_last  = ramp_rst;
        ramp_fast_last = ramp_fast;
        valid_last     = valid;
        pd_analog_last = pd_analog;
        held_last      = held;
        code_ch_last   = code_ch;
    end

    // ------------------------------------------------------------------------
    // Host tasks
    // ------------------------------------------------------------------------

    int seed = 20261224;

    function automatic real random_fraction();
        // crossings 5 % or more of a clock away from an edge
        random_fraction = (($unsigned($random(seed)) % 901) + 50) / 1000.0;
    endfunction

    function automatic int random_below(input int limit);
        random_below = $unsigned($random(seed)) % limit;
    endfunction

    task automatic after_edges(input int edges);
        repeat (edges) @(posedge clk);
        #(STEP_AFTER);
    endtask

    // set point in counts of the given range
    task automatic set_point(input real counts, input logic fast);
        vtemp = counts * RAMP_FULL / (fast ? FAST_FULL : FINE_FULL);
    endtask

    task automatic wait_code_within(input int clocks, input string what);
        int codes_before;
        int waited;
        codes_before = codes;
        waited = 0;
        while (codes == codes_before && waited < clocks) begin
            @(negedge clk);
            #1;
            waited = waited + 1;
        end
        check(codes > codes_before, {"code arrives: ", what});
    endtask

    task automatic wait_code(input string what);
        wait_code_within(FINE_FULL + SETTLE_CLOCKS + 20, what);
    endtask

    task automatic expect_no_code(input int clocks, input string what);
        int codes_before;
        codes_before = codes;
        repeat (clocks) @(negedge clk);
        #1;
        check(codes == codes_before, {"no code: ", what});
    endtask

    task automatic wait_release();
        @(negedge ramp_rst);
        #(STEP_AFTER);
    endtask

    task automatic stop();
        after_edges(1);
        enable = 1'b0;
        after_edges(3);
    endtask

    // ------------------------------------------------------------------------
    // Power-down tasks
    // ------------------------------------------------------------------------

    realtime pd_fall_time = 0.0;
    realtime since_pd;
    bit      timing_wake  = 1'b0;
    int      timed_wakes  = 0;

    // ramp release after a wake with enable high throughout
    always @(negedge ramp_rst) begin
        if (timing_wake && ramp_rst === 1'b0) begin
            since_pd = $realtime - pd_fall_time;
            check(since_pd > WAKE_RELEASE * PERIOD && since_pd <= (WAKE_RELEASE + 1) * PERIOD,
                  $sformatf("release %0.1f ns after PD fell, expected %0d to %0d clocks",
                            since_pd, WAKE_RELEASE, WAKE_RELEASE + 1));
            timing_wake = 1'b0;
            timed_wakes = timed_wakes + 1;
        end
    end

    task automatic wait_power(input power_t state, input int clocks, input string what);
        int waited;
        waited = 0;
        while (power != state && waited < clocks) begin
            @(negedge clk);
            waited = waited + 1;
        end
        // after the checker's own negedge step
        #1;
        check(power == state, {"power state reached: ", what});
    endtask

    task automatic power_down(input string what);
        pd = 1'b1;
        wait_power(ASLEEP, PD_EDGES + 3, {"asleep, ", what});
        after_edges(1);
    endtask

    // PD falls; the release is timed when enable stays high until it
    task automatic power_up(input bit timed);
        pd           = 1'b0;
        pd_fall_time = $realtime;
        timing_wake  = timed;
    endtask

    task automatic wait_awake(input string what);
        wait_power(WAKING, PD_EDGES + 3, {"waking, ", what});
        wait_power(AWAKE, WAKE_CLOCKS + 3, {"awake, ", what});
        after_edges(1);
    endtask

    // Sleep seen at the edge the given number of clocks after the release
    // (E0 is 0), with a conversion at the set point; the host sets PD three
    // edges earlier. Then a wake with enable high, whose first code must
    // be the set point's.
    task automatic sleep_after_release(input int edge_index, input real counts, input string what);
        int sleeps_before;
        int first_code;
        range = 1'b0;
        set_point(counts, 1'b0);
        after_edges(1);
        enable = 1'b1;
        sleeps_before = sleeps;
        if (edge_index >= 3) begin
            wait_release();
            after_edges(edge_index - 3);
        end else begin
            // E0 is the 17th edge after enable was set
            after_edges(SETTLE_CLOCKS + edge_index - 2);
        end
        pd = 1'b1;
        wait_power(ASLEEP, PD_EDGES + 3, {"asleep, ", what});
        check(sleeps == sleeps_before + 1, {"one sleep: ", what});
        after_edges(20 + random_below(200));
        power_up(1'b1);
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, {"after the wake, ", what});
        first_code = counts < 0.0 ? 0 : $rtoi($floor(counts));
        check(code === first_code[9:0], {"first code after the wake: ", what});
        stop();
    endtask

    // Conversions back to back over the set points in points, each given
    // during the reset phase before its ramp. Icarus 13 crashes on a queue
    // passed as a task argument, so the queue is the module's own.
    real points[$];

    task automatic convert_series(input logic fast, input string what);
        range = fast;
        set_point(points[0], fast);
        after_edges(1);
        enable = 1'b1;
        for (int i = 0; i < points.size(); i++) begin
            wait_code($sformatf("%s %0d", what, i));
            if (i + 1 < points.size())
                set_point(points[i + 1], fast);
        end
        stop();
    endtask

    // ------------------------------------------------------------------------
    // Channel tasks
    // ------------------------------------------------------------------------

    // a conversion that wakes its core first, with room to spare
    localparam int CHANNEL_WAIT = WAKE_CLOCKS + SETTLE_CLOCKS + FINE_FULL + 40;

    int wakes_before_ch   = 0;
    int channel_before_ch = 0;
    int aborts_before_ch  = 0;
    int timed_before_ch   = 0;
    int sleeps_before_ch  = 0;
    int aborts_in_wake    = 0;

    function automatic int other_channel(input int channel);
        other_channel = (channel + 1 + random_below(3)) % 4;
    endfunction

    task automatic expect_conversion(input int counts, input int channel, input int channel_wakes_added,
                                     input int clocks, input string what);
        wait_code_within(clocks, what);
        check(code === counts[9:0] && code_ch === channel[1:0],
              $sformatf("%s: code %0d on channel %0d, expected %0d on %0d", what, code, code_ch,
                        counts, channel));
        check(channel_wakes == channel_before_ch + channel_wakes_added,
              $sformatf("%s: %0d channel wakes, expected %0d", what, channel_wakes - channel_before_ch,
                        channel_wakes_added));
        check(pd_core === ~one_hot(channel) && sel === one_hot(channel),
              $sformatf("%s: pd_core %b and sel %b for channel %0d", what, pd_core, sel, channel));
    endtask

    // A conversion on the settled channel with CH changed in the given
    // phase: the running conversion keeps its channel, and the next one
    // wakes the new core first
    task automatic change_in_phase(input int phase, input string what);
        int first;
        int second;
        first  = model_ch;
        second = other_channel(first);
        range  = 1'b0;
        set_point(300.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        case (phase)
            0:       after_edges(5);
            1:       wait_release();
            default: begin
                wait_release();
                after_edges(50 + random_below(200));
            end
        endcase
        channel_before_ch = channel_wakes;
        ch = second[1:0];
        expect_conversion(300, first, 0, FINE_FULL + SETTLE_CLOCKS + 20,
                          {"running conversion, CH changed in the ", what});
        set_point(500.5, 1'b0);
        expect_conversion(500, second, 1, CHANNEL_WAIT, {"next conversion, CH changed in the ", what});
        stop();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real below_ramp       = -1.0;
    int  target;
    int  aborts_before_pd = 0;
    int  codes_before_pd  = 0;
    int  sleeps_before_pd = 0;
    int  wakes_before_pd  = 0;

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // reset and idle
        after_edges(4);
        rst_n = 1'b1;
        after_edges(10);
        check(ramp_rst === 1'b1 && valid === 1'b0 && code === 10'd0 &&
              ramp_fast === 1'b0 && overflow === 1'b0 && underflow === 1'b0,
              "idle after reset");

        // fine range, ends of the scale and random phases
        points = {0.5, 0.06, 1.94, 1023.5, 1023.93, 512.5};
        repeat (10) points.push_back(random_below(FINE_FULL) + random_fraction());
        convert_series(1'b0, "fine");

        // fast range
        points = {0.5, 0.94, 255.5, 255.06, 128.5};
        repeat (10) points.push_back(random_below(FAST_FULL) + random_fraction());
        convert_series(1'b1, "fast");

        // overflow, then a normal code clears the flag
        points = {1024.3, 1500.0, 700.5, 1024.06};
        convert_series(1'b0, "fine overflow");
        points = {256.2, 400.0, 100.5, 256.05};
        convert_series(1'b1, "fast overflow");

        // underflow from a comparator high through the reset phase
        points = {below_ramp, below_ramp, 300.5, below_ramp};
        convert_series(1'b0, "fine underflow");
        points = {below_ramp, 40.5};
        convert_series(1'b1, "fast underflow");

        // comparator rising 30 ns before E0, then 30 ns after E0
        range = 1'b0;
        set_point(200.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_code("before E0, first");
        after_edges(SETTLE_CLOCKS - 1);
        #(PERIOD - 2.0 * STEP_AFTER - 10.0);
        set_point(below_ramp, 1'b0);
        wait_code("before E0");
        check(underflow === 1'b1, "underflow for a crossing just before E0");
        set_point(0.3, 1'b0);
        wait_code("after E0");
        check(code === 10'd0 && underflow === 1'b0, "code 0 for a crossing just after E0");
        stop();

        // abort in the ramp at random points
        for (int i = 0; i < 6; i++) begin
            range = i % 2;
            set_point(range ? 250.5 : 1000.5, range);
            after_edges(1);
            enable = 1'b1;
            wait_release();
            after_edges(random_below(range ? 240 : 990));
            enable = 1'b0;
            expect_no_code(FINE_FULL + 20, "abort in the ramp");
            check(ramp_rst === 1'b1, "ramp reset after abort");
        end

        // abort in the reset phase and in the synchroniser clocks
        for (int i = 0; i < 4; i++) begin
            range = 1'b0;
            set_point(i < 2 ? 400.5 : below_ramp, 1'b0);
            after_edges(1);
            enable = 1'b1;
            if (i % 2 == 0) begin
                after_edges(5);
            end else begin
                wait_release();
                after_edges(0);
            end
            enable = 1'b0;
            expect_no_code(FINE_FULL + 20, "abort before counting");
        end

        // enable seen low at the code edge and one and two clocks before it
        for (int lead = 0; lead < 3; lead++) begin
            range  = 1'b0;
            target = 100 + random_below(800);
            set_point(target + 0.5, 1'b0);
            after_edges(1);
            enable = 1'b1;
            wait_release();
            // the code edge is E(target + 3)
            after_edges(target + 2 - lead);
            enable = 1'b0;
            expect_no_code(20, "abort near the code edge");
        end

        // enable low for a single clock between conversions
        range = 1'b1;
        set_point(77.5, 1'b1);
        after_edges(1);
        enable = 1'b1;
        wait_code("before the enable gap");
        enable = 1'b0;
        after_edges(1);
        enable = 1'b1;
        set_point(178.5, 1'b1);
        wait_code("after the enable gap");
        stop();

        // range changed while enabled: mid-ramp, then inside the reset phase
        range = 1'b0;
        set_point(700.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_release();
        after_edges(200);
        range = 1'b1;
        set_point(150.5, 1'b1);
        wait_code("range changed in the ramp, running conversion");
        check(code === 10'd700 && ramp_fast === 1'b0, "running conversion keeps its range");
        wait_code("range changed in the ramp, next conversion");
        check(code === 10'd150, "next conversion takes the new range");
        after_edges(5);
        range = 1'b0;
        set_point(60.5, 1'b1);
        wait_code("range changed in the reset phase");
        check(code === 10'd60, "range taken at the start of the reset phase");
        stop();

        // long idle, then a conversion
        range = 1'b0;
        set_point(431.5, 1'b0);
        after_edges(3000);
        enable = 1'b1;
        wait_code("after a long idle");
        check(code === 10'd431 && underflow === 1'b0, "code after a long idle");
        stop();

        // reset in the ramp, then conversions resume
        set_point(900.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_release();
        after_edges(300);
        #13;
        rst_n = 1'b0;
        #1;
        check(ramp_rst === 1'b1 && valid === 1'b0 && code === 10'd0 &&
              overflow === 1'b0 && underflow === 1'b0 && ramp_fast === 1'b0,
              "asynchronous reset in the ramp");
        after_edges(3);
        rst_n = 1'b1;
        set_point(321.5, 1'b0);
        wait_code("after reset in the ramp");
        stop();

        // random soak, range changed only while enable is low
        for (int i = 0; i < 12; i++) begin
            logic fast;
            fast   = random_below(2);
            points = {};
            repeat (1 + random_below(3)) begin
                case (random_below(8))
                    0:       points.push_back(below_ramp);
                    1:       points.push_back((fast ? FAST_FULL : FINE_FULL) + 2.5);
                    default: points.push_back(random_below(fast ? FAST_FULL : FINE_FULL)
                                              + random_fraction());
                endcase
            end
            convert_series(fast, "soak");
        end

        // --------------------------------------------------------------------
        // Power-down
        // --------------------------------------------------------------------

        aborts_before_pd = aborts;

        // asleep from idle, enable raised while asleep, wake with enable high
        range = 1'b0;
        set_point(512.5, 1'b0);
        after_edges(1);
        power_down("from idle");
        after_edges(200);
        enable = 1'b1;
        after_edges(50);
        power_up(1'b1);
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "wake with enable high");
        check(code === 10'd512, "first code after a wake from idle");
        wait_code("second code after a wake");
        stop();

        // PD seen at each edge of the reset phase's end, the latency, the
        // count, the code edge and the valid clock
        sleep_after_release(-8, 300.5, "reset phase");
        sleep_after_release(-1, 300.5, "last reset clock");
        sleep_after_release(0,  300.5, "release edge E0");
        sleep_after_release(1,  300.5, "latency E1");
        sleep_after_release(2,  300.5, "latency E2");
        sleep_after_release(2,  below_ramp, "underflow edge E2");
        sleep_after_release(3,  300.5, "first count");
        for (int i = 0; i < 4; i++)
            sleep_after_release(4 + random_below(600), 700.5, "count");
        // the code edge of 300.5 is E303, its valid clock ends at E304
        sleep_after_release(303, 300.5, "code edge");
        codes_before_pd = codes;
        sleep_after_release(304, 300.5, "valid clock");
        check(codes == codes_before_pd + 2, "valid before a sleep in the valid clock");

        // PD pulse between two edges: no effect
        range = 1'b0;
        set_point(400.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_release();
        after_edges(100);
        sleeps_before_pd = sleeps;
        pd = 1'b1;
        #(PERIOD / 2.0);
        pd = 1'b0;
        wait_code("after a PD pulse between edges");
        check(code === 10'd400 && sleeps == sleeps_before_pd, "PD pulse between edges has no effect");
        $display("logic bench: PD pulse of %0.0f ns between edges: no effect", PERIOD / 2.0);
        stop();

        // PD pulses across one and two edges: one whole sleep and wake
        for (int edges = 1; edges <= 2; edges++) begin
            range = 1'b1;
            set_point(200.5, 1'b1);
            after_edges(1);
            enable = 1'b1;
            wait_release();
            after_edges(50);
            sleeps_before_pd = sleeps;
            wakes_before_pd  = wakes;
            #(PERIOD / 2.0);
            pd = 1'b1;
            #(edges * PERIOD - PERIOD / 2.0);
            power_up(1'b1);
            wait_code_within(WAKE_RELEASE + FAST_FULL + 20, "after a short PD pulse");
            check(code === 10'd200, "code after a short PD pulse");
            check(sleeps == sleeps_before_pd + 1 && wakes == wakes_before_pd + 1,
                  $sformatf("PD pulse across %0d edges gives one sleep and one wake", edges));
            $display("logic bench: PD pulse across %0d clock edge(s): %0d sleep, %0d wake", edges,
                     sleeps - sleeps_before_pd, wakes - wakes_before_pd);
            stop();
        end

        // PD and enable rising on the same clock
        range = 1'b0;
        set_point(250.5, 1'b0);
        after_edges(1);
        pd     = 1'b1;
        enable = 1'b1;
        wait_power(ASLEEP, PD_EDGES + 3, "PD and enable rising together");
        after_edges(30);

        // PD falling and enable staying high: timed in the first case
        power_up(1'b1);
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "PD falling with enable high");
        check(code === 10'd250, "code after PD and enable rose together");

        // PD rising and enable falling on the same clock, in the ramp
        wait_release();
        after_edges(100);
        pd     = 1'b1;
        enable = 1'b0;
        wait_power(ASLEEP, PD_EDGES + 3, "PD rising, enable falling");
        expect_no_code(20, "PD rising, enable falling");

        // PD falling and enable rising on the same clock
        after_edges(10);
        set_point(600.5, 1'b0);
        power_up(1'b1);
        enable = 1'b1;
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "PD falling, enable rising");
        check(code === 10'd600, "code after PD fell as enable rose");
        stop();

        // PD and enable falling on the same clock: the wake still runs
        set_point(150.5, 1'b0);
        after_edges(1);
        power_down("before PD and enable fall together");
        enable = 1'b1;
        after_edges(40);
        power_up(1'b0);
        enable = 1'b0;
        wait_awake("PD and enable falling together");
        expect_no_code(40, "wake with enable low");
        enable = 1'b1;
        wait_code("enable raised after a wake");
        check(code === 10'd150, "code after a wake with enable low");
        stop();

        // enable low through the whole wake, raised later
        set_point(90.5, 1'b1);
        range = 1'b1;
        after_edges(1);
        power_down("before a wake with enable low");
        after_edges(10);
        power_up(1'b0);
        wait_awake("wake with enable low");
        after_edges(100);
        enable = 1'b1;
        wait_code("enable raised after the wake");
        check(code === 10'd90, "code after the wake with enable low");
        stop();

        // enable raised and dropped inside the wake, high at its end
        set_point(333.5, 1'b0);
        range = 1'b0;
        after_edges(1);
        power_down("before enable toggles in the wake");
        after_edges(10);
        power_up(1'b1);
        after_edges(60);
        enable = 1'b1;
        after_edges(40);
        enable = 1'b0;
        after_edges(30);
        enable = 1'b1;
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "enable toggled in the wake");
        check(code === 10'd333, "code after enable toggled in the wake");
        stop();

        // PD rising inside the wake, during and after START
        for (int i = 0; i < 2; i++) begin
            set_point(444.5, 1'b0);
            after_edges(1);
            enable = 1'b1;
            power_down("before a sleep inside the wake");
            power_up(1'b0);
            after_edges(i == 0 ? 10 : 100);
            wakes_before_pd = wakes;
            power_down("inside the wake");
            after_edges(20);
            power_up(1'b1);
            wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "after a sleep inside the wake");
            check(code === 10'd444 && wakes == wakes_before_pd + 1, "code after a sleep inside the wake");
            stop();
        end

        // long sleep, the gated clock stopped throughout
        set_point(777.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        power_down("long sleep");
        after_edges(3000);
        power_up(1'b1);
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "after a long sleep");
        check(code === 10'd777, "code after a long sleep");
        stop();

        // reset while asleep: awake at once, asleep again after the release
        set_point(123.5, 1'b0);
        after_edges(1);
        power_down("before a reset");
        #13;
        rst_n = 1'b0;
        #1;
        check(pd_analog === 1'b0 && start_core === 4'b0000 && ramp_rst === 1'b1 && code === 10'd0,
              "asynchronous reset while asleep");
        after_edges(3);
        rst_n = 1'b1;
        wait_power(ASLEEP, RELEASE_EDGES + PD_EDGES + 3, "asleep again after a reset");
        after_edges(5);
        enable = 1'b1;
        power_up(1'b1);
        wait_code_within(WAKE_RELEASE + FINE_FULL + 20, "after a reset while asleep");
        check(code === 10'd123, "code after a reset while asleep");
        stop();

        // reset inside the wake: no wake after the release
        set_point(210.5, 1'b0);
        after_edges(1);
        power_down("before a reset in the wake");
        power_up(1'b0);
        after_edges(50);
        rst_n = 1'b0;
        after_edges(3);
        rst_n = 1'b1;
        enable = 1'b1;
        wait_code("after a reset in the wake");
        check(code === 10'd210, "code after a reset in the wake");
        stop();

        // --------------------------------------------------------------------
        // Channels
        // --------------------------------------------------------------------

        timed_before_ch  = timed_wakes;
        aborts_before_ch = channel_aborts;
        sleeps_before_ch = sleep_aborts;

        // first registration after a reset: every core was awake and
        // settled, so a conversion on channel 2 needs no wake
        after_edges(1);
        rst_n = 1'b0;
        after_edges(3);
        ch = 2'd2;
        rst_n = 1'b1;
        after_edges(5);
        check(pd_core === 4'b0000 && sel === 4'b0001, "every core awake after a reset");
        channel_before_ch = channel_wakes;
        set_point(180.5, 1'b0);
        enable = 1'b1;
        expect_conversion(180, 2, 0, FINE_FULL + SETTLE_CLOCKS + 20, "first registration after a reset");
        stop();

        // ENABLE low between conversions keeps the settled core
        channel_before_ch = channel_wakes;
        after_edges(40);
        enable = 1'b1;
        expect_conversion(180, 2, 0, FINE_FULL + SETTLE_CLOCKS + 20, "enable low between conversions");
        stop();

        // CH changed in the reset phase, the latency and the measured count
        change_in_phase(0, "reset phase");
        change_in_phase(1, "latency");
        for (int i = 0; i < 3; i++)
            change_in_phase(2, "measured count");

        // CH changed between the two clocks that take it from idle: the
        // starting conversion wakes the new core
        target = other_channel(model_ch);
        set_point(222.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        after_edges(1);
        channel_before_ch = channel_wakes;
        ch = target[1:0];
        expect_conversion(222, target, 1, CHANNEL_WAIT, "CH changed on the second clock of a conversion");
        stop();

        // CH changed while idle with ENABLE low, taken when ENABLE rises
        target = other_channel(model_ch);
        after_edges(20);
        ch = target[1:0];
        after_edges(30);
        check(sel !== one_hot(target), "CH not taken while idle");
        channel_before_ch = channel_wakes;
        set_point(640.5, 1'b0);
        enable = 1'b1;
        expect_conversion(640, target, 1, CHANNEL_WAIT, "CH changed while idle");
        stop();

        // CH changed inside a channel wake: that wake ends, and the reset
        // phase after it takes CH again and wakes the newer core
        target = other_channel(model_ch);
        set_point(150.5, 1'b0);
        after_edges(1);
        channel_before_ch = channel_wakes;
        ch = target[1:0];
        enable = 1'b1;
        after_edges(100);
        target = other_channel(target);
        ch = target[1:0];
        expect_conversion(150, target, 2, 2 * CHANNEL_WAIT, "CH changed inside a channel wake");
        stop();

        // CH changed inside the wake after PD: the PD wake keeps the core
        // taken at PD's fall, and a channel wake follows
        target = other_channel(model_ch);
        set_point(275.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        power_down("before CH changes in the wake");
        wakes_before_ch = wakes;
        power_up(1'b0);
        after_edges(150);
        channel_before_ch = channel_wakes;
        ch = target[1:0];
        expect_conversion(275, target, 1, 2 * CHANNEL_WAIT, "CH changed inside the wake after PD");
        check(wakes == wakes_before_ch + 1, "one PD wake before the channel wake");
        stop();

        // CH changed while asleep: one wake, timed from PD's fall
        target = other_channel(model_ch);
        set_point(420.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        power_down("before CH changes asleep");
        after_edges(20);
        ch = target[1:0];
        after_edges(20);
        wakes_before_ch = wakes;
        channel_before_ch = channel_wakes;
        power_up(1'b1);
        expect_conversion(420, target, 0, WAKE_RELEASE + FINE_FULL + 20, "CH changed while asleep");
        check(wakes == wakes_before_ch + 1, "one wake for CH changed while asleep");
        stop();

        // CH and PD rising together in the ramp, then the wake
        target = other_channel(model_ch);
        set_point(350.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_release();
        after_edges(100);
        ch = target[1:0];
        pd = 1'b1;
        wait_power(ASLEEP, PD_EDGES + 3, "CH and PD rising together");
        after_edges(30);
        wakes_before_ch = wakes;
        channel_before_ch = channel_wakes;
        power_up(1'b1);
        expect_conversion(350, target, 0, WAKE_RELEASE + FINE_FULL + 20, "CH and PD rising together");
        check(wakes == wakes_before_ch + 1, "one wake for CH and PD rising together");
        stop();

        // CH and PD falling together
        target = other_channel(model_ch);
        set_point(560.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        power_down("before CH and PD fall together");
        after_edges(30);
        wakes_before_ch = wakes;
        channel_before_ch = channel_wakes;
        ch = target[1:0];
        power_up(1'b1);
        expect_conversion(560, target, 0, WAKE_RELEASE + FINE_FULL + 20, "CH and PD falling together");
        check(wakes == wakes_before_ch + 1, "one wake for CH and PD falling together");
        stop();

        // ENABLE falling inside a channel wake, during START and after it:
        // the core stays unsettled and the next conversion wakes it again
        for (int i = 0; i < 2; i++) begin
            target = other_channel(model_ch);
            set_point(260.5, 1'b0);
            after_edges(1);
            ch = target[1:0];
            enable = 1'b1;
            after_edges(i == 0 ? 10 : 200);
            aborts_in_wake = channel_aborts;
            enable = 1'b0;
            expect_no_code(60, "ENABLE falling inside a channel wake");
            check(channel_aborts == aborts_in_wake + 1 && start_core === 4'b0000 &&
                  pd_core === ~one_hot(target) && dut.settled === 1'b0,
                  "ENABLE falling aborts the channel wake and leaves the core unsettled");
            channel_before_ch = channel_wakes;
            enable = 1'b1;
            expect_conversion(260, target, 1, CHANNEL_WAIT, "conversion after an aborted channel wake");
            stop();
        end

        // scan of the four channels, back to back, CH stepped just after
        // each code, and a repeat on the last channel without a wake
        range = 1'b0;
        set_point(100.5, 1'b0);
        after_edges(1);
        enable = 1'b1;
        wait_code("scan, first conversion");
        target = model_ch;
        for (int i = 0; i < 8; i++) begin
            target = (target + 1) % 4;
            wakes_before_ch = wakes;
            channel_before_ch = channel_wakes;
            ch = target[1:0];
            set_point(100.5 + 100 * target + 10 * i, 1'b0);
            expect_conversion(100 + 100 * target + 10 * i, target, 1, CHANNEL_WAIT,
                              $sformatf("scan, channel %0d", target));
            check(wakes == wakes_before_ch, "no PD wake in the scan");
        end
        channel_before_ch = channel_wakes;
        expect_conversion(170 + 100 * target, target, 0, FINE_FULL + SETTLE_CLOCKS + 20,
                          "scan, repeat on the same channel");
        stop();

        // fast range on a new channel
        target = other_channel(model_ch);
        range = 1'b1;
        set_point(200.5, 1'b1);
        after_edges(1);
        channel_before_ch = channel_wakes;
        ch = target[1:0];
        enable = 1'b1;
        expect_conversion(200, target, 1, CHANNEL_WAIT, "fast range on a new channel");
        stop();

        // end of bench
        check(codes >= 70, $sformatf("%0d codes taken", codes));
        check(aborts_before_pd == 11, $sformatf("%0d aborts seen", aborts_before_pd));
        check(sleeps_before_ch == 11, $sformatf("%0d conversions abandoned by PD", sleeps_before_ch));
        check(sleep_aborts - sleeps_before_ch == 1,
              $sformatf("%0d conversions abandoned by PD with CH changed", sleep_aborts - sleeps_before_ch));
        check(timed_before_ch == 23 && !timing_wake, $sformatf("%0d wakes timed", timed_before_ch));
        check(timed_wakes - timed_before_ch == 3,
              $sformatf("%0d wakes timed with CH changed", timed_wakes - timed_before_ch));
        check(channel_aborts - aborts_before_ch == 2,
              $sformatf("%0d channel wakes aborted by enable", channel_aborts - aborts_before_ch));
        for (int i = 0; i < 4; i++)
            check(codes_on[i] >= 3, $sformatf("%0d codes on channel %0d", codes_on[i], i));
        check(fast_sleeps >= 2, $sformatf("%0d sleeps from the fast range", fast_sleeps));
        check(overflows >= 6 && underflows >= 5,
              $sformatf("%0d overflows and %0d underflows seen", overflows, underflows));
        $display("logic bench: %0d codes, %0d aborts, %0d overflows, %0d underflows",
                 codes, aborts, overflows, underflows);
        $display("logic bench: %0d sleeps, %0d wakes, %0d conversions abandoned by PD, %0d wakes timed",
                 sleeps, wakes, sleep_aborts, timed_wakes);
        $display("logic bench: %0d sleeps from the fast range, ramp_fast low asleep", fast_sleeps);
        $display("logic bench: %0d channel wakes, %0d aborted by enable, %0d registrations of CH",
                 channel_wakes, channel_aborts, registrations);
        $display("logic bench: codes on channels 0 to 3: %0d %0d %0d %0d",
                 codes_on[0], codes_on[1], codes_on[2], codes_on[3]);
        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $display("logic bench complete");
        $finish;
    end

    // watchdog
    initial begin
        #50ms;
        $display("logic bench stopped by its watchdog");
        $finish;
    end

endmodule
