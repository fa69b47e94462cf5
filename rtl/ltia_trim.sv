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
    // Start capture
    // -------------------------------------------------------------------------

    // trim_start sets start_caught asynchronously, so that a pulse shorter than
    // a clock period is kept until the synchroniser below has seen it. The
    // flop is cleared on clk, in reset too, because d_cosim starts with rst_n
    // low and gives an asynchronous reset no falling edge to act on.
    logic       start_caught;
    logic [1:0] start_sync;

    always_ff @(posedge clk or posedge trim_start) begin
        if (trim_start)                    start_caught <= 1'b1;
        else if (!rst_n || start_sync[1])  start_caught <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Pin synchronisers
    // -------------------------------------------------------------------------

    // trim_in runs through the same two stages as trim_load, so the code held
    // after trim_load falls is trim_in at the last edge that saw trim_load high.
    logic [1:0] load_sync;
    logic [5:0] in_first;
    logic [5:0] in_second;
    logic       start_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            load_sync  <= '0;
            in_first   <= '0;
            in_second  <= '0;
            start_seen <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start_caught};
            load_sync  <= {load_sync[0], trim_load};
            in_first   <= trim_in;
            in_second  <= in_first;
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
    logic       settling;
    logic       holding;
    logic [2:0] bit_index;
    logic [2:0] strobes;
    logic [2:0] ones;
    logic [5:0] code;
    logic       done;

    // The first cycle of a search has no strobe. comp_en connects the
    // comparator's parked gates to outp and outn and turns on the centring unit
    // as it rises, and the outputs must settle from both before code 32 is
    // strobed.
    //
    // Each strobe is followed by a cycle without one, and comp_out is read at
    // the rising edge that ends it, 30 ns after the strobe and 20 ns after the
    // comparator's reset edge. The comparator holds its decision until the
    // next strobe, so the read sees the strobe taken at the code under test.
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
            settling  <= 1'b0;
            holding   <= 1'b0;
            bit_index <= 3'd5;
            strobes   <= '0;
            ones      <= '0;
            code      <= MID_SCALE;
            done      <= 1'b0;
        end else if (!searching) begin
            holding <= 1'b0;
            if (start_edge && !load_level) begin
                searching <= 1'b1;
                settling  <= 1'b1;
                bit_index <= 3'd5;
                strobes   <= '0;
                ones      <= '0;
                code      <= MID_SCALE;
                done      <= 1'b0;
            end else if (load_level) begin
                code <= in_second;
            end
        end else if (settling) begin
            settling <= 1'b0;
        end else if (!holding) begin
            holding <= 1'b1;
        end else if (bit_decided) begin
            holding <= 1'b0;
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
            holding <= 1'b0;
            strobes <= strobes + 3'd1;
            ones    <= ones_next;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // comp_clk is clk inverted and gated by searching, settling and holding,
    // which change just after a rising edge while clk is high, so the gated
    // clock cannot glitch.
    assign comp_clk  = searching & ~settling & ~holding & ~clk;
    assign comp_en   = searching;
    assign trim_code = code;
    assign trim_done = done;

endmodule
