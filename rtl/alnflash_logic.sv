// alnflash logic top

module alnflash_logic #(
    parameter int STEP_CYCLES = 1,
    parameter int WAIT_CYCLES = 131072
) (
    input  logic        clk,
    input  logic        por_n,
    input  logic        recal,
    input  logic [44:0] d,
    output logic [44:0] en,
    output logic [20:0] s,
    output logic [3:0]  q,
    output logic        cal,
    output logic [3:0]  code,
    output logic        cal_done
);

    logic [1:0]  reset_sync;
    logic [1:0]  recal_sync;
    logic        reset_n;
    logic        restart;
    logic [44:0] selection;
    logic        converting;

    // release the power-on reset synchronously
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronise recal
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            recal_sync <= '0;
        else
            recal_sync <= {recal_sync[0], recal};
    end

    assign restart = recal_sync[1];

    alnflash_engine #(
        .STEP_CYCLES(STEP_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) engine (
        .clk(clk),
        .reset_n(reset_n),
        .restart(restart),
        .d(d),
        .en(en),
        .s(s),
        .q(q),
        .cal(cal),
        .selection(selection),
        .converting(converting),
        .cal_done(cal_done)
    );

    alnflash_encoder encoder (
        .clk(clk),
        .reset_n(reset_n),
        .restart(restart),
        .d(d),
        .selection(selection),
        .enable(converting),
        .code(code)
    );

endmodule
