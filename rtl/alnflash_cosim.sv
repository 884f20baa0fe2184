// alnflash logic for ngspice d_cosim

// Ports are split into words of at most 30 bits, all of one C type, because the shim
// that ngspice builds around Verilator handles neither wide ports nor bit shifts past 31,
// and the declared order holds only among ports of one type. Each word is read from its
// top bit down, so the d_cosim instance lists din[47] .. din[0] and dout[75] .. dout[0].
module alnflash_cosim #(
    parameter int STEP_CYCLES = 1,
    parameter int WAIT_CYCLES = 8
) (
    input  logic [23:0] din_high,
    input  logic [23:0] din_low,
    output logic [18:0] dout_3,
    output logic [18:0] dout_2,
    output logic [18:0] dout_1,
    output logic [18:0] dout_0
);

    logic [47:0] din;
    logic [75:0] dout;

    assign din = {din_high, din_low};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

    alnflash_logic #(
        .STEP_CYCLES(STEP_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) core (
        .clk(din[0]),
        .por_n(din[1]),
        .recal(din[2]),
        .d(din[47:3]),
        .en(dout[44:0]),
        .s(dout[65:45]),
        .q(dout[69:66]),
        .cal(dout[70]),
        .code(dout[74:71]),
        .cal_done(dout[75])
    );

endmodule
