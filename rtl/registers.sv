// ------------------------------------------------------------------------------------------------
// registers.sv   Register port and trim table
// ------------------------------------------------------------------------------------------------
module registers #(
    parameter int         COUNT_BITS = 10,
    parameter logic [2:0] FIRST_BAND = 3'd4
) (
    input  logic                  clock,
    input  logic                  reset_n,

    // Register port
    input  logic [3:0]            address,
    input  logic [7:0]            write_data,
    input  logic                  write_enable,
    output logic [7:0]            read_data,

    // Status from the sequencer
    input  logic [2:0]            state,
    input  logic                  locked,
    input  logic                  fail_entered,
    input  logic                  lock_lost,
    input  logic [3:0]            retries_used,
    input  logic                  ref_lost,
    input  logic                  vi_lo,
    input  logic                  vi_hi,
    input  logic [COUNT_BITS-1:0] last_count,
    input  logic [2:0]            band,

    // Control to the sequencer
    output logic                  enable,
    output logic                  override,
    output logic                  restart,
    output logic [2:0]            override_band,
    output logic [3:0]            retry_limit,
    output logic [3:0]            ptrim
);

    // ---------------------------------------------------------------------------------------- map

    localparam logic [3:0] A_CONTROL   = 4'h0;
    localparam logic [3:0] A_OVERRIDE  = 4'h1;
    localparam logic [3:0] A_STATUS    = 4'h2;
    localparam logic [3:0] A_COUNT_LO  = 4'h3;
    localparam logic [3:0] A_COUNT_HI  = 4'h4;
    localparam logic [3:0] A_LIMIT     = 4'h5;
    localparam logic [3:0] A_RETRIES   = 4'h6;
    localparam logic [3:0] A_REFERENCE = 4'h7;

    // Trim table reset, band 7 down to band 0, pump_p code 5 (300 uA) at every corner
    localparam logic [31:0] TRIM_RESET = {4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5};

    logic [31:0] trim_table;
    logic        lost;
    logic        cal_fail;
    logic        ref_lost_seen;
    logic        write_control;
    logic        write_status;
    logic        write_reference;

    assign write_control   = write_enable && address == A_CONTROL;
    assign write_status    = write_enable && address == A_STATUS;
    assign write_reference = write_enable && address == A_REFERENCE;

    // ---------------------------------------------------------------------------------------- writes

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b1;
            override      <= 1'b0;
            restart       <= 1'b0;
            override_band <= FIRST_BAND;
            retry_limit   <= 4'd3;
            trim_table    <= TRIM_RESET;
            lost          <= 1'b0;
            cal_fail      <= 1'b0;
            ref_lost_seen <= 1'b0;
        end else begin
            restart <= write_control && write_data[2];
            if (write_control) begin
                enable   <= write_data[0];
                override <= write_data[1];
            end
            if (write_enable && address == A_OVERRIDE) override_band <= write_data[2:0];
            if (write_enable && address == A_LIMIT)    retry_limit   <= write_data[3:0];
            if (write_enable && address[3])            trim_table[4 * address[2:0] +: 4] <= write_data[3:0];

            // Sticky bits, cleared by writing 1. A set in the clearing cycle wins, so none goes unseen.
            if (lock_lost)                             lost          <= 1'b1;
            else if (write_status && write_data[4])    lost          <= 1'b0;
            if (fail_entered)                          cal_fail      <= 1'b1;
            else if (write_status && write_data[5])    cal_fail      <= 1'b0;
            if (ref_lost)                              ref_lost_seen <= 1'b1;
            else if (write_reference && write_data[0]) ref_lost_seen <= 1'b0;
        end
    end

    // ---------------------------------------------------------------------------------------- trim

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) ptrim <= TRIM_RESET[4 * FIRST_BAND +: 4];
        else          ptrim <= trim_table[4 * band +: 4];
    end

    // ---------------------------------------------------------------------------------------- reads

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            read_data <= '0;
        end else begin
            case (address)
                A_CONTROL:   read_data <= {6'd0, override, enable};
                A_OVERRIDE:  read_data <= {5'd0, override_band};
                A_STATUS:    read_data <= {vi_hi, vi_lo, cal_fail, lost, locked, state};
                A_COUNT_LO:  read_data <= last_count[7:0];
                A_COUNT_HI:  read_data <= 8'(last_count >> 8);
                A_LIMIT:     read_data <= {4'd0, retry_limit};
                A_RETRIES:   read_data <= {4'd0, retries_used};
                A_REFERENCE: read_data <= {6'd0, ref_lost, ref_lost_seen};
                default:     read_data <= address[3] ? {4'd0, trim_table[4 * address[2:0] +: 4]} : 8'd0;
            endcase
        end
    end

endmodule
