// ============================================================================
// thermometer_ctrl_reset_tb.sv   reset and power-up test of the control logic
// ============================================================================

`timescale 1ns / 1ps

module thermometer_ctrl_reset_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real         PERIOD       = 100.0;    // ns, 10 MHz
    localparam logic [29:0] RESET_VALUES = 30'h2000_8000; // ramp_rst and sel[0] high, rest low
    localparam logic [29:0] ASLEEP_MASK  = 30'h2F80_0000; // ramp_rst, pd_analog, pd_core
    localparam int          CROSSING     = 300;       // clocks after the release
    localparam int          WAKE_CLOCKS  = 371;       // PD falling to the release

    // ------------------------------------------------------------------------
    // Two instances
    // ------------------------------------------------------------------------

    // stopped: the clock is unknown until the reset has been applied
    // running: the clock runs from time 0 while rst_n is still unknown
    logic        clk_stopped    = 1'bx;
    logic        clk_running    = 1'b0;
    logic        rst_n_stopped  = 1'bx;
    logic        rst_n_running  = 1'bx;
    logic        enable         = 1'bx;
    logic        range          = 1'bx;
    logic        pd             = 1'bx;
    logic [1:0]  ch             = 2'bxx;
    logic        cmp_stopped    = 1'bx;
    logic        cmp_running    = 1'bx;
    logic [29:0] outputs_stopped;
    logic [29:0] outputs_running;

    thermometer_ctrl dut_stopped (
        .clk        (clk_stopped),
        .rst_n      (rst_n_stopped),
        .enable     (enable),
        .range      (range),
        .pd         (pd),
        .ch         (ch),
        .cmp        (cmp_stopped),
        .ramp_rst   (outputs_stopped[29]),
        .ramp_fast  (outputs_stopped[28]),
        .pd_analog  (outputs_stopped[27]),
        .pd_core    (outputs_stopped[26:23]),
        .start_core (outputs_stopped[22:19]),
        .sel        (outputs_stopped[18:15]),
        .code_ch    (outputs_stopped[14:13]),
        .code       (outputs_stopped[12:3]),
        .valid      (outputs_stopped[2]),
        .overflow   (outputs_stopped[1]),
        .underflow  (outputs_stopped[0])
    );

    thermometer_ctrl dut_running (
        .clk        (clk_running),
        .rst_n      (rst_n_running),
        .enable     (enable),
        .range      (range),
        .pd         (pd),
        .ch         (ch),
        .cmp        (cmp_running),
        .ramp_rst   (outputs_running[29]),
        .ramp_fast  (outputs_running[28]),
        .pd_analog  (outputs_running[27]),
        .pd_core    (outputs_running[26:23]),
        .start_core (outputs_running[22:19]),
        .sel        (outputs_running[18:15]),
        .code_ch    (outputs_running[14:13]),
        .code       (outputs_running[12:3]),
        .valid      (outputs_running[2]),
        .overflow   (outputs_running[1]),
        .underflow  (outputs_running[0])
    );

    always #(PERIOD / 2.0) clk_running = !clk_running;

    // ------------------------------------------------------------------------
    // Counting
    // ------------------------------------------------------------------------

    // An output counts once per scenario and instance when it is unknown at
    // any sample of that scenario.
    int          unknowns      = 0;
    int          failed        = 0;
    int          samples       = 0;
    logic [29:0] seen_stopped  = '0;
    logic [29:0] seen_running  = '0;
    int          codes_stopped = 0;
    int          codes_running = 0;
    int          codes_before_stopped;
    int          codes_before_running;

    function automatic logic [29:0] unknown_mask(input logic [29:0] bits);
        for (int i = 0; i < 30; i++)
            unknown_mask[i] = (bits[i] !== 1'b0 && bits[i] !== 1'b1);
    endfunction

    function automatic int ones(input logic [29:0] bits);
        ones = 0;
        for (int i = 0; i < 30; i++)
            ones = ones + (bits[i] === 1'b1);
    endfunction

    task automatic sample(input bit reset_values);
        samples      = samples + 1;
        seen_stopped = seen_stopped | unknown_mask(outputs_stopped);
        seen_running = seen_running | unknown_mask(outputs_running);
        codes_stopped = codes_stopped + (outputs_stopped[2] === 1'b1);
        codes_running = codes_running + (outputs_running[2] === 1'b1);
        if (reset_values) begin
            if (outputs_stopped !== RESET_VALUES)
                failed = failed + 1;
            if (outputs_running !== RESET_VALUES)
                failed = failed + 1;
        end
    endtask

    task automatic close_scenario(input string name);
        int found;
        found    = ones(seen_stopped) + ones(seen_running);
        unknowns = unknowns + found;
        $display("reset test, %s: %0d outputs unknown (stopped %b, running %b)",
                 name, found, seen_stopped, seen_running);
        seen_stopped = '0;
        seen_running = '0;
    endtask

    // the scenario must have produced a code on both instances
    task automatic expect_codes(input int stopped_before, input int running_before);
        if (codes_stopped == stopped_before || codes_running == running_before) begin
            failed = failed + 1;
            $display("reset test: no code after the reset");
        end
    endtask

    // samples at the falling edge of the running clock
    task automatic sample_clocks(input int clocks, input bit reset_values);
        repeat (clocks) begin
            @(negedge clk_running);
            sample(reset_values);
        end
    endtask

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // cmp rises CROSSING clocks into each ramp and falls with its reset; it
    // stays unknown until the first clock edge
    int ramp_clocks_stopped = 0;
    int ramp_clocks_running = 0;

    always @(posedge clk_stopped) begin
        ramp_clocks_stopped = (outputs_stopped[29] === 1'b0) ? ramp_clocks_stopped + 1 : 0;
        #37;
        cmp_stopped = (ramp_clocks_stopped > CROSSING);
    end

    always @(posedge clk_running) begin
        ramp_clocks_running = (outputs_running[29] === 1'b0) ? ramp_clocks_running + 1 : 0;
        #37;
        cmp_running = (ramp_clocks_running > CROSSING);
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // Power-up: inputs and state unknown, which the test needs to mean
        // anything. A few outputs of the running instance may already be
        // known, because Icarus takes the else branch of if (!rst_n) while
        // rst_n is unknown.
        #(3.0 * PERIOD + 10.0);
        if (ones(unknown_mask(outputs_stopped)) != 30 || ones(unknown_mask(outputs_running)) == 0) begin
            failed = failed + 1;
            $display("reset test: outputs known before the reset (stopped %b, running %b)",
                     outputs_stopped, outputs_running);
        end

        // reset applied; clk_stopped is still unknown
        rst_n_stopped = 1'b0;
        rst_n_running = 1'b0;
        #1;
        sample(1'b1);
        close_scenario("reset applied, one clock unknown");

        // reset held with the clocks running and the host not yet driving
        clk_stopped = 1'b0;
        fork
            forever #(PERIOD / 2.0) clk_stopped = !clk_stopped;
        join_none
        sample_clocks(6, 1'b1);
        close_scenario("reset held, host inputs unknown");

        // host drives, reset released 3 ns before a rising edge
        enable = 1'b0;
        range  = 1'b1;
        pd     = 1'b0;
        ch     = 2'd0;
        @(negedge clk_running);
        #(PERIOD / 2.0 - 3.0);
        rst_n_stopped = 1'b1;
        rst_n_running = 1'b1;
        sample_clocks(40, 1'b1);
        close_scenario("released with enable low");

        // a conversion on the fast range
        @(posedge clk_running);
        #20;
        enable = 1'b1;
        sample_clocks(16 + CROSSING + 20, 1'b0);
        expect_codes(0, 0);
        close_scenario("first conversion");

        // reset asserted between edges in the next ramp
        sample_clocks(100, 1'b0);
        #13;
        rst_n_stopped = 1'b0;
        rst_n_running = 1'b0;
        #1;
        sample(1'b1);
        sample_clocks(4, 1'b1);
        close_scenario("reset in the ramp");

        // released with enable high on channel 1, just after a rising edge:
        // every core is awake after the reset, so no wake comes first
        ch = 2'd1;
        @(posedge clk_running);
        #1;
        rst_n_stopped = 1'b1;
        rst_n_running = 1'b1;
        codes_before_stopped = codes_stopped;
        codes_before_running = codes_running;
        sample_clocks(2 + 16 + CROSSING + 20, 1'b0);
        expect_codes(codes_before_stopped, codes_before_running);
        close_scenario("released with enable high");

        // asleep, reset applied between edges, released with PD still high
        @(posedge clk_running);
        #20;
        pd = 1'b1;
        sample_clocks(10, 1'b0);
        if ((outputs_stopped & ASLEEP_MASK) !== ASLEEP_MASK || (outputs_running & ASLEEP_MASK) !== ASLEEP_MASK) begin
            failed = failed + 1;
            $display("reset test: not asleep after PD rose");
        end
        #13;
        rst_n_stopped = 1'b0;
        rst_n_running = 1'b0;
        #1;
        sample(1'b1);
        sample_clocks(4, 1'b1);
        @(posedge clk_running);
        #1;
        rst_n_stopped = 1'b1;
        rst_n_running = 1'b1;
        sample_clocks(10, 1'b0);
        if ((outputs_stopped & ASLEEP_MASK) !== ASLEEP_MASK || (outputs_running & ASLEEP_MASK) !== ASLEEP_MASK) begin
            failed = failed + 1;
            $display("reset test: not asleep after a reset released with PD high");
        end
        close_scenario("reset while asleep");

        // wake with enable high on channel 3, taken when PD falls
        ch = 2'd3;
        @(posedge clk_running);
        #20;
        pd = 1'b0;
        codes_before_stopped = codes_stopped;
        codes_before_running = codes_running;
        sample_clocks(WAKE_CLOCKS + CROSSING + 20, 1'b0);
        expect_codes(codes_before_stopped, codes_before_running);
        close_scenario("wake after a reset while asleep");

        $display("reset test: %0d outputs unknown, %0d checks failed, %0d samples",
                 unknowns, failed, samples);
        $display("reset test complete");
        $finish;
    end

    // watchdog
    initial begin
        #5ms;
        $display("reset test stopped by its watchdog");
        $finish;
    end

endmodule
