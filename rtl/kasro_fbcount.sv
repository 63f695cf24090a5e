// Feedback counter

module kasro_fbcount (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       restart,
    output logic [9:0] count,
    output logic       count_valid
);

    logic [1:0] fb_reset_sync;
    logic       fb_rst_n;
    logic [9:0] fb_binary;
    logic [9:0] fb_next;
    logic [9:0] fb_gray;
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic [9:0] binary_now;
    logic [9:0] binary_start;
    logic [6:0] window_cycles;

    // Release the feedback reset on fb_clk
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) fb_reset_sync <= '0;
        else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    assign fb_rst_n = fb_reset_sync[1];

    // Count feedback edges in Gray code
    assign fb_next = fb_binary + 10'd1;

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // Synchronise the Gray count into clk
    // Only one bit moves per fb_clk edge, so a sample reads the old or the new count. The flow
    // must keep the bus skew under one fb_clk period and treat the crossing as asynchronous.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary
    always_comb begin
        for (int position = 0; position < 10; position++)
            binary_now[position] = ^(gray_sync >> position);
    end

    // Count over 128 reference cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_cycles <= '0;
            binary_start  <= '0;
            count         <= '0;
            count_valid   <= 1'b0;
        end else begin
            count_valid <= 1'b0;
            if (restart) begin
                window_cycles <= '0;
                binary_start  <= binary_now;
            end else if (window_cycles == 7'd127) begin
                window_cycles <= '0;
                binary_start  <= binary_now;
                count         <= binary_now - binary_start;
                count_valid   <= 1'b1;
            end else begin
                window_cycles <= window_cycles + 7'd1;
            end
        end
    end

endmodule
