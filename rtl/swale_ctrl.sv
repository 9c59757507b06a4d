// -----------------------------------------------------------------------------
// swale_ctrl.sv  code and trim registers of the charge pump
// -----------------------------------------------------------------------------

module swale_ctrl (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [7:0] code_in,
    input  logic [3:0] fstrim_in,
    input  logic [3:0] baltrim_in,

    input  logic       up,
    input  logic       dn,

    output logic [7:0] code,
    output logic [3:0] fstrim,
    output logic [3:0] baltrim
);

    localparam logic [7:0] CODE_RESET = 8'd8;
    localparam logic [3:0] TRIM_RESET = 4'd8;

    // =========================================================================
    // Reset synchroniser
    // =========================================================================

    logic reset_meta_n;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // =========================================================================
    // Pending register
    // =========================================================================

    logic [7:0] code_floor;
    logic [7:0] code_pending;
    logic [3:0] fstrim_pending;
    logic [3:0] baltrim_pending;

    assign code_floor = (code_in < 8'd8) ? 8'd8 : code_in;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code_pending    <= CODE_RESET;
            fstrim_pending  <= TRIM_RESET;
            baltrim_pending <= TRIM_RESET;
        end else begin
            code_pending    <= code_floor;
            fstrim_pending  <= fstrim_in;
            baltrim_pending <= baltrim_in;
        end
    end

    // =========================================================================
    // Pulse synchroniser
    // =========================================================================
    // UP and DN are sampled on the falling edge, half a reference period after
    // a pulse starts, so only a pulse longer than that holds the outputs.

    logic up_meta;
    logic dn_meta;
    logic up_sync;
    logic dn_sync;
    logic quiet;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            up_meta <= 1'b0;
            dn_meta <= 1'b0;
            up_sync <= 1'b0;
            dn_sync <= 1'b0;
        end else begin
            up_meta <= up;
            dn_meta <= dn;
            up_sync <= up_meta;
            dn_sync <= dn_meta;
        end
    end

    assign quiet = !up_sync && !dn_sync;

    // =========================================================================
    // Output register
    // =========================================================================
    // Loaded on the falling edge, mid-way between two reference edges, because
    // a rising-edge load would switch the DAC at the start of a pump pulse.

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code    <= CODE_RESET;
            fstrim  <= TRIM_RESET;
            baltrim <= TRIM_RESET;
        end else if (quiet) begin
            code    <= code_pending;
            fstrim  <= fstrim_pending;
            baltrim <= baltrim_pending;
        end
    end

endmodule
