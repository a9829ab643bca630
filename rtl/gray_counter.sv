// ------------------------------------------------------------------------------------------------
// gray_counter.sv   Divided edge counter in Gray code
// ------------------------------------------------------------------------------------------------
module gray_counter #(
    parameter int BITS = 10
) (
    input  logic            clock,
    input  logic            reset_n,
    output logic [BITS-1:0] gray
);

    logic [BITS-1:0] binary;
    logic [BITS-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    // Register the Gray value, so one bit moves per edge and ref may sample it at any time.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
