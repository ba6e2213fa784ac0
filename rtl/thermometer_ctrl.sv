// ============================================================================
// thermometer_ctrl.sv   slope converter sequencer and counter
// ============================================================================

`timescale 1ns / 1ps

module thermometer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       range,
    input  logic       cmp,
    output logic       ramp_rst,
    output logic       ramp_fast,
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

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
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

    always_ff @(posedge clk or negedge reset_n) begin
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

    logic [9:0] count;
    logic       ramp_run;
    logic       counting;
    logic       latency_done;
    logic       full_scale;
    logic       early;
    logic       finish;

    // One counter serves the whole sequence: the ramp reset, the clocks from
    // the release at E0 to E2, and the measured count. The measured count
    // must restart at 0 on E2, two clocks after the release, so that the two
    // synchroniser clocks cancel and CODE = floor((t_cross - t_E0) / T).
    // sync_cmp seen at E2 holds cmp from before E0, which is an underflow.
    assign latency_done = ramp_run & !counting & (count == LATENCY_LAST);
    assign full_scale   = (&count[7:0]) & (ramp_fast | (&count[9:8]));
    assign early        = latency_done & sync_cmp;
    assign finish       = counting & (sync_cmp | full_scale);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count     <= '0;
            ramp_run  <= 1'b0;
            counting  <= 1'b0;
            ramp_fast <= 1'b0;
            code      <= '0;
            valid     <= 1'b0;
            overflow  <= 1'b0;
            underflow <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (!enable) begin
                // idle or abort, no valid
                count    <= '0;
                ramp_run <= 1'b0;
                counting <= 1'b0;

            end else if (finish || early) begin
                // code out, next reset phase starts here
                code      <= early ? '0 : count;
                overflow  <= !early & !sync_cmp;
                underflow <= early;
                valid     <= 1'b1;
                ramp_run  <= 1'b0;
                counting  <= 1'b0;
                count     <= SETTLE_FIRST;

            end else if (latency_done) begin
                counting <= 1'b1;
                count    <= '0;

            end else begin
                count <= count + 1'b1;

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

    // held high by reset, so the ramp stays discharged while idle
    assign ramp_rst = !ramp_run;

endmodule
