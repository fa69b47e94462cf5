// =============================================================================
// ltia_trim.sv : offset trim search, override and readback
// =============================================================================

`timescale 1ns / 1ps

module ltia_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       trim_load,
    input  logic [5:0] trim_in,
    input  logic       comp_out,
    output logic [5:0] trim_code,
    output logic       trim_done,
    output logic       comp_clk,
    output logic       comp_en
);

    localparam logic [5:0] MID_SCALE = 6'd32;
    localparam int         VOTES     = 5;

    // -------------------------------------------------------------------------
    // Pin synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] start_sync;
    logic [1:0] load_sync;
    logic       start_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            load_sync  <= '0;
            start_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], trim_start};
            load_sync  <= {load_sync[0], trim_load};
            start_seen <= start_sync[1];
        end
    end

    logic start_edge;
    logic load_level;

    assign start_edge = start_sync[1] && !start_seen;
    assign load_level = load_sync[1];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------

    logic       searching;
    logic [2:0] bit_index;
    logic [2:0] strobes;
    logic [2:0] ones;
    logic [5:0] code;
    logic       done;

    // The strobe taken on the last falling edge arrives here with the
    // code it was taken at, so the decision for bit_index uses comp_out as is.
    logic       voted_bit;
    logic       keep_bit;
    logic       bit_decided;
    logic [2:0] ones_next;

    assign ones_next   = ones + {2'b00, comp_out};
    assign voted_bit   = (bit_index < 3'd2);
    assign bit_decided = !voted_bit || (strobes == 3'(VOTES - 1));
    assign keep_bit    = voted_bit ? (ones_next >= 3'd3) : comp_out;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            bit_index <= 3'd5;
            strobes   <= '0;
            ones      <= '0;
            code      <= MID_SCALE;
            done      <= 1'b0;
        end else if (!searching) begin
            if (start_edge && !load_level) begin
                searching <= 1'b1;
                bit_index <= 3'd5;
                strobes   <= '0;
                ones      <= '0;
                code      <= MID_SCALE;
                done      <= 1'b0;
            end else if (load_level) begin
                code <= trim_in;
            end
        end else if (bit_decided) begin
            strobes <= '0;
            ones    <= '0;
            code[bit_index] <= keep_bit;
            if (bit_index == 3'd0) begin
                searching <= 1'b0;
                done      <= 1'b1;
            end else begin
                code[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
            end
        end else begin
            strobes <= strobes + 3'd1;
            ones    <= ones_next;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // comp_clk is clk inverted and gated by searching, which changes just after
    // a rising edge while clk is high, so the gated clock cannot glitch.
    assign comp_clk  = searching & ~clk;
    assign comp_en   = searching;
    assign trim_code = code;
    assign trim_done = done;

endmodule
