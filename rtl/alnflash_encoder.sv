// alnflash summing encoder

module alnflash_encoder (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,
    input  logic [44:0] d,
    input  logic [44:0] selection,
    input  logic        enable,
    output logic [3:0]  code
);

    logic [44:0] captured;
    logic [3:0]  partial [3];
    logic [5:0]  total;

    // capture the selected decisions
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            captured <= '0;
        else if (restart)
            captured <= '0;
        else
            captured <= d & selection;
    end

    // count each third
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int part = 0; part < 3; part++)
                partial[part] <= '0;
        end else if (restart) begin
            for (int part = 0; part < 3; part++)
                partial[part] <= '0;
        end else begin
            for (int part = 0; part < 3; part++) begin
                logic [3:0] count;
                count = '0;
                for (int i = 0; i < 45; i++)
                    if (i / 15 == part)
                        count = count + 4'(captured[i]);
                partial[part] <= count;
            end
        end
    end

    // add, saturate and hold at 0 until calibration is done
    assign total = 6'(partial[0]) + 6'(partial[1]) + 6'(partial[2]);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            code <= '0;
        else if (restart || !enable)
            code <= '0;
        else
            code <= (total > 6'd15) ? 4'd15 : total[3:0];
    end

endmodule
