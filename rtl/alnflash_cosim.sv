// alnflash logic for ngspice d_cosim

// Ports are split into words of at most 30 bits because ngspice's Verilator shim handles
// neither wide ports nor bit shifts past 31. Each word is read from its top bit down, so
// the d_cosim instance lists din[59] .. din[0] and dout[87] .. dout[0].
module alnflash_cosim #(
    parameter int SETTLE = 2,
    parameter int WAIT_CYCLES = 8
) (
    input  logic [29:0] din_high,
    input  logic [29:0] din_low,
    output logic [21:0] dout_3,
    output logic [21:0] dout_2,
    output logic [21:0] dout_1,
    output logic [21:0] dout_0
);

    logic [59:0] din;
    logic [87:0] dout;

    assign din = {din_high, din_low};
    assign {dout_3, dout_2, dout_1, dout_0} = dout;

    alnflash_logic #(
        .SETTLE(SETTLE),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) core (
        .clk(din[0]),
        .por_n(din[1]),
        .recal(din[2]),
        .d(din[59:3]),
        .en(dout[56:0]),
        .s(dout[77:57]),
        .q(dout[81:78]),
        .cal(dout[82]),
        .code(dout[86:83]),
        .cal_done(dout[87])
    );

endmodule
