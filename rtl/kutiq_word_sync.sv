// Toggle handshake that carries a word from one clock domain to another
`timescale 1ps / 1ps

module kutiq_word_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_word,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_word
);

    logic [WIDTH-1:0] held;
    logic             request, acknowledge_src;
    logic             request_dst, acknowledge;

    // Source side: load a new word only when the last one was taken
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_src && held != src_word) begin
            held    <= src_word;
            request <= ~request;
        end
    end

    kutiq_sync_bit request_sync (
        .clk   (dst_clk),
        .rst_n (dst_rst_n),
        .d     (request),
        .q     (request_dst)
    );

    // Destination side: held is stable whenever the request differs from the acknowledge
    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            dst_word    <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_dst != acknowledge) begin
            dst_word    <= held;
            acknowledge <= request_dst;
        end
    end

    kutiq_sync_bit acknowledge_sync (
        .clk   (src_clk),
        .rst_n (src_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_src)
    );

endmodule
