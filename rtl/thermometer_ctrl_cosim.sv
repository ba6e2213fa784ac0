// ============================================================================
// thermometer_ctrl_cosim.sv   control logic with vector ports for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim connects the first node of a vector port to its most significant
// bit, so the bit labels below give the node order of the instance line:
//   a_ctrl [clk rst_n enable range pd ch1 ch0 cmp]
//   + [ramp_rst ramp_fast pd_analog pd_core3 pd_core2 pd_core1 pd_core0
//   +  start3 start2 start1 start0 sel3 sel2 sel1 sel0 code_ch1 code_ch0
//   +  valid overflow underflow code9 code8 ... code0]

module thermometer_ctrl_cosim (
    input  logic [7:0]  inputs,
    output logic [29:0] outputs
);

    // ------------------------------------------------------------------------
    // Input bits
    // ------------------------------------------------------------------------

    localparam int IN_CLK    = 7;
    localparam int IN_RST_N  = 6;
    localparam int IN_ENABLE = 5;
    localparam int IN_RANGE  = 4;
    localparam int IN_PD     = 3;
    localparam int IN_CH     = 1;    // ch[1:0] on bits 2 and 1
    localparam int IN_CMP    = 0;

    // ------------------------------------------------------------------------
    // Output bits
    // ------------------------------------------------------------------------

    localparam int OUT_RAMP_RST   = 29;
    localparam int OUT_RAMP_FAST  = 28;
    localparam int OUT_PD_ANALOG  = 27;
    localparam int OUT_PD_CORE    = 23;   // pd_core[3:0] on bits 26 to 23
    localparam int OUT_START_CORE = 19;   // start_core[3:0] on bits 22 to 19
    localparam int OUT_SEL        = 15;   // sel[3:0] on bits 18 to 15
    localparam int OUT_CODE_CH    = 13;   // code_ch[1:0] on bits 14 and 13
    localparam int OUT_VALID      = 12;
    localparam int OUT_OVERFLOW   = 11;
    localparam int OUT_UNDERFLOW  = 10;
    localparam int OUT_CODE       = 0;    // code[9:0] on bits 9 to 0

    thermometer_ctrl control (
        .clk        (inputs[IN_CLK]),
        .rst_n      (inputs[IN_RST_N]),
        .enable     (inputs[IN_ENABLE]),
        .range      (inputs[IN_RANGE]),
        .pd         (inputs[IN_PD]),
        .ch         (inputs[IN_CH +: 2]),
        .cmp        (inputs[IN_CMP]),
        .ramp_rst   (outputs[OUT_RAMP_RST]),
        .ramp_fast  (outputs[OUT_RAMP_FAST]),
        .pd_analog  (outputs[OUT_PD_ANALOG]),
        .pd_core    (outputs[OUT_PD_CORE +: 4]),
        .start_core (outputs[OUT_START_CORE +: 4]),
        .sel        (outputs[OUT_SEL +: 4]),
        .code_ch    (outputs[OUT_CODE_CH +: 2]),
        .code       (outputs[OUT_CODE +: 10]),
        .valid      (outputs[OUT_VALID]),
        .overflow   (outputs[OUT_OVERFLOW]),
        .underflow  (outputs[OUT_UNDERFLOW])
    );

endmodule
