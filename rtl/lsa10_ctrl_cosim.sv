`timescale 1ns / 1ps

// inputs {clk, rst_n, en_req, g21_req, trim_load, trim_req[6:0]} and outputs {en, tap21, tap10, cmb, cmo, cmbp, trim[6:0], ready}, top bit first as d_cosim lists them
module lsa10_ctrl_cosim #(
    parameter int WAKE_CYCLES = 100,
    parameter int SETTLE_CYCLES = 40,
    parameter int PRECHARGE_CYCLES = 8
) (
    input  wire [11:0] inputs,
    output wire [13:0] outputs
);

    lsa10_ctrl #(
        .WAKE_CYCLES(WAKE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES)
    ) ctrl (
        .clk(inputs[11]),
        .rst_n(inputs[10]),
        .en_req(inputs[9]),
        .g21_req(inputs[8]),
        .trim_load(inputs[7]),
        .trim_req(inputs[6:0]),
        .en(outputs[13]),
        .tap21(outputs[12]),
        .tap10(outputs[11]),
        .cmb(outputs[10]),
        .cmo(outputs[9]),
        .cmbp(outputs[8]),
        .trim(outputs[7:1]),
        .ready(outputs[0])
    );

endmodule
