// ------------------------------------------------------------------------------------------------
// reference_watch.sv   Reference loss detect on the divided edge
// ------------------------------------------------------------------------------------------------
module reference_watch #(
    parameter int QUIET = 4,    // divided edges without a ref toggle
    parameter int ALIVE = 4     // divided edges of live ref before release
) (
    input  logic ref_clock,
    input  logic div_out,
    input  logic reset_n,
    input  logic dn,
    input  logic locked,
    output logic ref_lost
);

    localparam int COUNT_BITS = $clog2((QUIET > ALIVE ? QUIET : ALIVE) + 1);

    logic                  toggle;
    logic                  toggle_sync;
    logic                  toggle_seen;
    logic                  locked_sync;
    logic                  changed;
    logic [COUNT_BITS-1:0] quiet;
    logic [COUNT_BITS-1:0] quiet_next;
    logic [COUNT_BITS-1:0] alive;
    logic                  absent;
    logic                  recovered;

    // ---------------------------------------------------------------------------------------- crossings

    // Toggle on ref's falling edge. In lock the divided edge then samples it 5 ns from its change,
    // never at a metastable point held there by the loop.
    always_ff @(negedge ref_clock or negedge reset_n) begin
        if (!reset_n) toggle <= 1'b0;
        else          toggle <= !toggle;
    end

    // The flops leave reset while div_rst holds the divider, so div_out has no edge near release.
    synchroniser #(.WIDTH(2)) u_sync (
        .clock   (div_out),
        .reset_n (reset_n),
        .d       ({toggle, locked}),
        .q       ({toggle_sync, locked_sync})
    );

    // ---------------------------------------------------------------------------------------- toggle rule

    assign changed    = toggle_sync != toggle_seen;
    assign quiet_next = changed ? '0 : (quiet == COUNT_BITS'(QUIET) ? quiet : quiet + 1'b1);

    // Live edges are counted from a toggle change while ref_lost is set, from zero after a quiet spell.
    always_ff @(posedge div_out or negedge reset_n) begin
        if (!reset_n) begin
            toggle_seen <= 1'b0;
            quiet       <= '0;
            alive       <= '0;
        end else begin
            toggle_seen <= toggle_sync;
            quiet       <= quiet_next;
            if (!ref_lost || quiet_next == COUNT_BITS'(QUIET))
                alive <= '0;
            else if ((changed || alive != '0) && alive != COUNT_BITS'(ALIVE))
                alive <= alive + 1'b1;
        end
    end

    assign absent = quiet == COUNT_BITS'(QUIET);

    // Release waits for the ref side to drop locked as well. A pipelined toggle change from before
    // the gap can then never end a loss found by dn, and the lock pin cannot pulse on return.
    assign recovered = alive == COUNT_BITS'(ALIVE) && !locked_sync;

    // ---------------------------------------------------------------------------------------- loss flag

    // dn is sampled without a synchroniser, so the PFD is cleared one prescaler cycle after the
    // divided edge that found no ref. In lock dn has ended about 1.8 ns before this falling edge.
    always_ff @(negedge div_out or negedge reset_n) begin
        if (!reset_n) ref_lost <= 1'b0;
        else          ref_lost <= absent || (locked_sync && dn) || (ref_lost && !recovered);
    end

endmodule
