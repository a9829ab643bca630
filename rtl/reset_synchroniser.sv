// ------------------------------------------------------------------------------------------------
// reset_synchroniser.sv   Asynchronous assert, synchronous release
// ------------------------------------------------------------------------------------------------
module reset_synchroniser (
    input  logic clock,
    input  logic rst_n,
    output logic reset_n
);

    logic meta;

    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) begin
            meta    <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            meta    <= 1'b1;
            reset_n <= meta;
        end
    end

endmodule
