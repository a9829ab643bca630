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
    input  logic lkw,
    input  logic clear,
    input  logic div_rst,
    output logic ref_lost
);

    localparam int COUNT_BITS = $clog2((QUIET > ALIVE ? QUIET : ALIVE) + 1);

    logic                  toggle;
    logic                  toggle_sync;
    logic                  toggle_seen;
    logic                  clear_sync;
    logic                  dn_before;
    logic                  first;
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
        .d       ({toggle, clear}),
        .q       ({toggle_sync, clear_sync})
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

    // Release waits for the ref side to hold the PFD clear itself (hold, or a state with the loop
    // open). A toggle change from before the loss, still in the synchroniser, then never ends it
    // while ref is missing, and locked is already low, so the lock pin cannot pulse on return.
    assign recovered = alive == COUNT_BITS'(ALIVE) && clear_sync;

    // ---------------------------------------------------------------------------------------- loss flag

    // The divider's first edge after div_rst comes one divider delay after ref's edge, where lkw
    // has had no divided edge to sample yet. div_rst is high through reset and releases the flag
    // about one period before that edge's fall.
    always_ff @(negedge div_out or posedge div_rst) begin
        if (div_rst) first <= 1'b1;
        else         first <= 1'b0;
    end

    // A dn set one div_out pulse after this divided edge and clear after the one before, with the
    // last ref edge inside lkw's window (or the divider's first edge), is a missing ref edge. A
    // divided clock at the end of the PFD's range shows dn and lkw alike, since ref's edge then
    // resets the long dn of the edge before and the next divided edge sets it again, but its dn
    // was still set a period earlier. Telling the two apart any other way would need the phase
    // to move by more than the pulse less 1 ns in one period. dn and lkw are sampled without a
    // synchroniser, so the PFD is cleared one div_out pulse after the divided edge without ref.
    always_ff @(negedge div_out or negedge reset_n) begin
        if (!reset_n) begin
            dn_before <= 1'b0;
            ref_lost  <= 1'b0;
        end else begin
            dn_before <= dn;
            ref_lost  <= absent || ((lkw || first) && dn && !dn_before) || (ref_lost && !recovered);
        end
    end

endmodule
