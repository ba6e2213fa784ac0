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

    // ------------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       enable = 1'b0;
    logic       range  = 1'b0;
    logic       cmp    = 1'b0;
    logic       ramp_rst;
    logic       ramp_fast;
    logic [9:0] code;
    logic       valid;
    logic       overflow;
    logic       underflow;

    thermometer_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .range     (range),
        .cmp       (cmp),
        .ramp_rst  (ramp_rst),
        .ramp_fast (ramp_fast),
        .code      (code),
        .valid     (valid),
        .overflow  (overflow),
        .underflow (underflow)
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
    int   settle_count     = 0;
    logic range_expected   = 1'b0;

    bit   pending          = 1'b0;
    int   ramp_clocks      = 0;
    int   expected_code    = 0;
    bit   expected_over    = 1'b0;
    bit   expected_under   = 1'b0;
    int   expected_clocks  = 0;

    int   codes            = 0;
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
    function automatic int unknown_bits(input logic [14:0] bits);
        unknown_bits = 0;
        for (int i = 0; i < 15; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endfunction

    always @(negedge clk) begin
        check(unknown_bits({ramp_rst, ramp_fast, code, valid, overflow, underflow}) == 0,
              "outputs known");

        if (!rst_n || reset_at_edge) begin
            // reset values
            check(ramp_rst === 1'b1, "ramp_rst high in reset");
            check(ramp_fast === 1'b0 && code === 10'd0 && valid === 1'b0 &&
                  overflow === 1'b0 && underflow === 1'b0, "reset values");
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
                    codes      = codes + 1;
                    overflows  = overflows + overflow;
                    underflows = underflows + underflow;
                end
                pending = 1'b0;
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

        if (ramp_fast !== ramp_fast_last)
            check(ramp_rst === 1'b1 && ramp_rst_last === 1'b1,
                  "ramp_fast changes only inside the ramp reset");

        ramp_rst_last  = ramp_rst;
        ramp_fast_last = ramp_fast;
        valid_last     = valid;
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

    task automatic wait_code(input string what);
        int codes_before;
        int waited;
        codes_before = codes;
        waited = 0;
        while (codes == codes_before && waited < FINE_FULL + SETTLE_CLOCKS + 20) begin
            @(negedge clk);
            #1;
            waited = waited + 1;
        end
        check(codes > codes_before, {"code arrives: ", what});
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
    // Sequence
    // ------------------------------------------------------------------------

    real below_ramp = -1.0;
    int  target;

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

        // end of bench
        check(codes >= 70, $sformatf("%0d codes taken", codes));
        check(aborts == 11, $sformatf("%0d aborts seen", aborts));
        check(overflows >= 6 && underflows >= 5,
              $sformatf("%0d overflows and %0d underflows seen", overflows, underflows));
        $display("logic bench: %0d codes, %0d aborts, %0d overflows, %0d underflows",
                 codes, aborts, overflows, underflows);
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
