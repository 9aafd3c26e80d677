// Control of the howler-rx channel in the 1.2 V domain. The enable passes a two-flop synchroniser
// that any low level on en clears at once, so even a short low pulse is seen as a new enable. On the
// rising edge of the synchronised enable the trim code is taken, the bias is turned on and a 256-cycle
// settling count starts; ready rises when the count ends and falls as soon as en falls.
`timescale 1ns / 1ps

module howler_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] trim,
    output logic [5:0] code,
    output logic       bias_en,
    output logic       ready
);

    localparam logic [5:0] MID_CODE = 6'd32;

    // en low clears the synchroniser, bias and ready without a clock
    logic clear_n;
    assign clear_n = rst_n & en;

    logic en_meta, en_sync, en_seen;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // rising edge of the synchronised enable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) en_seen <= 1'b0;
        else        en_seen <= en_sync;
    end

    logic start;
    assign start = en_sync & ~en_seen;

    // code register, ignored while enabled
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     code <= MID_CODE;
        else if (start) code <= trim;
    end

    // settling count
    logic [7:0] count;
    logic       counting;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count    <= 8'd0;
            counting <= 1'b0;
            bias_en  <= 1'b0;
            ready    <= 1'b0;
        end else if (start) begin
            count    <= 8'd0;
            counting <= 1'b1;
            bias_en  <= 1'b1;
            ready    <= 1'b0;
        end else if (counting) begin
            count <= count + 8'd1;
            if (count == 8'd255) begin
                counting <= 1'b0;
                ready    <= 1'b1;
            end
        end
    end

endmodule
