// ============================================================================
// thermometer_ctrl.sv   slope converter sequencer, counter and power-down
// ============================================================================

`timescale 1ns / 1ps

module thermometer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       range,
    input  logic       pd,
    input  logic [1:0] ch,
    input  logic       cmp,
    output logic       ramp_rst,
    output logic       ramp_fast,
    output logic       pd_analog,
    output logic [3:0] pd_core,
    output logic [3:0] start_core,
    output logic [3:0] sel,
    output logic [1:0] code_ch,
    output logic [9:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       underflow
);

    // ------------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------------

    localparam logic [9:0] SETTLE_FIRST = 10'd1;     // first reset clock
    localparam logic [9:0] SETTLE_LAST  = 10'd16;    // E0, ramp released
    localparam logic [9:0] LATENCY_LAST = 10'd18;    // E2, count restarts

    // The wake starts on the third clock edge after PD falls at the pin and
    // ends 351 clocks later; the reset phase then takes 17 clocks, so the
    // ramp is released 370 to 371 clocks after PD's falling edge.
    localparam logic [9:0] START_LAST   = 10'd31;    // START high 32 clocks
    localparam logic [9:0] WAKE_LAST    = 10'd350;   // last wake clock

    localparam logic [3:0] FIRST_CORE   = 4'b0001;   // sel after reset

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    logic pd_meta;
    logic pd_sync;
    logic reset_n;
    logic clock_enable;
    logic gated_clk;

    // The PD synchroniser and the gate are all that run asleep; every other
    // flop takes the gated clock. The gate closes only once pd_analog is
    // high, which the sequencer sets on the clock edge of its abort.
    assign clock_enable = !(pd_analog & pd_sync);

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (clock_enable)
    );

    // ------------------------------------------------------------------------
    // Power-down synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    // on the gated clock, which the reset opens through pd_analog
    logic reset_meta;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Comparator synchroniser
    // ------------------------------------------------------------------------

    logic cmp_meta;
    logic sync_cmp;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta <= 1'b0;
            sync_cmp <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            sync_cmp <= cmp_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer and counter
    // ------------------------------------------------------------------------

    // Phase of the sequence in two flops, so that RAMP_RST comes straight
    // from ramp_run:
    //   ramp_run  counting
    //      0         0       reset phase, or idle
    //      0         1       wake count
    //      1         0       latency, E0 to E2
    //      1         1       measured count
    logic [9:0] count;
    logic       ramp_run;
    logic       counting;
    logic       waking;
    logic       measuring;
    logic       latency_done;
    logic       full_scale;
    logic       early;
    logic       finish;

    // One counter serves the whole sequence: the wake, the ramp reset, the
    // clocks from the release at E0 to E2, and the measured count. The
    // measured count must restart at 0 on E2, two clocks after the release,
    // so that the two synchroniser clocks cancel and
    // CODE = floor((t_cross - t_E0) / T). sync_cmp seen at E2 holds cmp from
    // before E0, which is an underflow.
    assign waking       = !ramp_run & counting;
    assign measuring    = ramp_run & counting;
    assign latency_done = ramp_run & !counting & (count == LATENCY_LAST);
    assign full_scale   = (&count[7:0]) & (ramp_fast | (&count[9:8]));
    assign early        = latency_done & sync_cmp;
    assign finish       = measuring & (sync_cmp | full_scale);

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------

    // sel holds the registered channel one-hot, so ch_reg is its code.
    // pd_core is all low only from reset to the first registration, while
    // every core runs from its own power-up and counts as settled.
    logic [1:0] ch_reg;
    logic [3:0] chosen;
    logic       all_awake;
    logic       changed;
    logic       settled;
    logic       channel_wake;
    logic       registering;
    logic       needs_wake;

    assign ch_reg      = {sel[3] | sel[2], sel[3] | sel[1]};
    assign chosen      = FIRST_CORE << ch;
    assign all_awake   = ~|pd_core;
    assign changed     = ~|(chosen & sel);
    assign needs_wake  = !all_awake & (changed | !settled);

    // CH is taken on the first two clocks of a reset phase: the first
    // clock out of idle, which follows ENABLE's rise or a wake's end,
    // and the clock where RANGE is taken
    assign registering = !ramp_run & (count <= SETTLE_FIRST);

    // ------------------------------------------------------------------------
    // Sequencer registers
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            count        <= '0;
            ramp_run     <= 1'b0;
            counting     <= 1'b0;
            ramp_fast    <= 1'b0;
            pd_analog    <= 1'b0;
            pd_core      <= '0;
            start_core   <= '0;
            sel          <= FIRST_CORE;
            settled      <= 1'b1;
            channel_wake <= 1'b0;
            code         <= '0;
            code_ch      <= '0;
            valid        <= 1'b0;
            overflow     <= 1'b0;
            underflow    <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (pd_sync) begin
                // sleep: abort as for enable low, no valid; the gate
                // closes before the next edge
                count        <= '0;
                ramp_run     <= 1'b0;
                counting     <= 1'b0;
                start_core   <= '0;
                pd_analog    <= 1'b1;
                pd_core      <= '1;
                settled      <= 1'b0;
                channel_wake <= 1'b0;

                // ramp_gen's fast-leg pull-up draws current while FAST is
                // high, so FAST is low asleep; the next reset phase takes
                // RANGE again
                ramp_fast <= 1'b0;

            end else if (pd_analog) begin
                // first clock of the wake, CH registered
                pd_analog  <= 1'b0;
                sel        <= chosen;
                pd_core    <= ~chosen;
                start_core <= chosen;
                counting   <= 1'b1;
                count      <= '0;

            end else if (waking && channel_wake && !enable) begin
                // A wake for a change of channel belongs to its conversion,
                // so enable low aborts it and the core stays unsettled
                count        <= '0;
                counting     <= 1'b0;
                start_core   <= '0;
                channel_wake <= 1'b0;

            end else if (waking) begin
                // wake count; after PD, whatever enable does
                count <= count + 1'b1;
                if (count == START_LAST)
                    start_core <= '0;
                if (count == WAKE_LAST) begin
                    counting     <= 1'b0;
                    count        <= '0;
                    settled      <= 1'b1;
                    channel_wake <= 1'b0;
                end

            end else if (!enable) begin
                // idle or abort, no valid
                count    <= '0;
                ramp_run <= 1'b0;
                counting <= 1'b0;

            end else if (finish || early) begin
                // code out, next reset phase starts here
                code      <= early ? '0 : count;
                code_ch   <= ch_reg;
                overflow  <= !early & !sync_cmp;
                underflow <= early;
                valid     <= 1'b1;
                ramp_run  <= 1'b0;
                counting  <= 1'b0;
                count     <= SETTLE_FIRST;

            end else if (latency_done) begin
                counting <= 1'b1;
                count    <= '0;

            end else if (registering && needs_wake) begin
                // new or unsettled core: the old one sleeps on this edge,
                // and the wake runs before the reset phase starts again
                sel          <= chosen;
                pd_core      <= ~chosen;
                start_core   <= chosen;
                settled      <= 1'b0;
                channel_wake <= 1'b1;
                counting     <= 1'b1;
                count        <= '0;

            end else begin
                count <= count + 1'b1;

                // the first registration after reset sleeps the other cores
                if (registering) begin
                    sel     <= chosen;
                    pd_core <= ~chosen;
                end

                // range is taken one clock into the reset phase, away from
                // the ramp_rst edges, and held until the next reset phase
                if (!ramp_run && count == SETTLE_FIRST)
                    ramp_fast <= range;

                if (!ramp_run && count == SETTLE_LAST)
                    ramp_run <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // held high by reset and asleep, so the ramp stays discharged while idle
    assign ramp_rst = !ramp_run;

endmodule
