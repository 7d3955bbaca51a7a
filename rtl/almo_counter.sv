`timescale 1ns/1ps

module almo_counter (
    input  logic        DIVOUT,
    input  logic        REFCLK,
    input  logic        TEST_EN,
    input  logic        RST_N,
    input  logic [7:0]  WINDOW,
    input  logic        START,
    output logic [15:0] COUNT,
    output logic        DONE
);

    // divider clock domain: free-running gray counter
    logic        divider_reset_n;
    logic [15:0] binary_count;
    logic [15:0] gray_count;
    logic [15:0] binary_next;

    assign divider_reset_n = RST_N & TEST_EN;
    assign binary_next = binary_count + 16'd1;

    always_ff @(posedge DIVOUT or negedge divider_reset_n) begin
        if (!divider_reset_n) begin
            binary_count <= '0;
            gray_count   <= '0;
        end else begin
            binary_count <= binary_next;
            gray_count   <= binary_next ^ (binary_next >> 1);
        end
    end

    // reference clock domain: gray code and start synchronisers
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;
    logic [15:0] sampled_count;
    logic [2:0]  start_sync;
    logic        start_edge;

    always_ff @(posedge REFCLK or negedge RST_N) begin
        if (!RST_N) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            start_sync <= '0;
        end else begin
            gray_meta  <= gray_count;
            gray_sync  <= gray_meta;
            start_sync <= {start_sync[1:0], START};
        end
    end

    for (genvar i = 0; i < 16; i++) begin : gray_to_binary
        assign sampled_count[i] = ^gray_sync[15:i];
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // measurement window
    logic        busy;
    logic [7:0]  cycles_left;
    logic [15:0] open_count;

    always_ff @(posedge REFCLK or negedge RST_N) begin
        if (!RST_N) begin
            busy        <= 1'b0;
            cycles_left <= '0;
            open_count  <= '0;
            COUNT       <= '0;
            DONE        <= 1'b0;
        end else if (!busy) begin
            if (start_edge) begin
                COUNT <= '0;
                if (WINDOW == 8'd0) begin
                    DONE <= 1'b1;
                end else begin
                    DONE        <= 1'b0;
                    busy        <= 1'b1;
                    cycles_left <= WINDOW;
                    open_count  <= sampled_count;
                end
            end
        end else if (cycles_left == 8'd1) begin
            busy  <= 1'b0;
            COUNT <= sampled_count - open_count;
            DONE  <= 1'b1;
        end else begin
            cycles_left <= cycles_left - 8'd1;
        end
    end

endmodule
