// Lock detector

module kasro_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       clear,
    input  logic       beat,
    input  logic [9:0] count,
    input  logic       count_valid,
    output logic       found,
    output logic       lost
);

    localparam logic [9:0] TARGET = 10'd128;

    logic [2:0] beat_sync;
    logic       beat_edge;
    logic [8:0] quiet;
    logic [9:0] error;

    // Synchronise the beat note
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) beat_sync <= '0;
        else        beat_sync <= {beat_sync[1:0], beat};
    end

    assign beat_edge = beat_sync[2] ^ beat_sync[1];
    assign error     = (count >= TARGET) ? count - TARGET : TARGET - count;

    // Count quiet cycles and judge each window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet <= '0;
            found <= 1'b0;
            lost  <= 1'b0;
        end else begin
            if (!run || clear || beat_edge) quiet <= '0;
            else if (!quiet[8])             quiet <= quiet + 9'd1;

            found <= run && !clear && !beat_edge && count_valid && quiet[8] && error <= 10'd1;
            lost  <= run && !clear && (beat_edge || (count_valid && error > 10'd2));
        end
    end

endmodule
