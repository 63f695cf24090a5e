// Band search

module kasro_band #(
    parameter int SETTLE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [9:0] count,
    input  logic       count_valid,
    output logic       count_restart,
    output logic [4:0] band,
    output logic [1:0] hsel,
    output logic       done
);

    localparam logic [9:0]        TARGET      = 10'd128;
    localparam logic signed [15:0] TARGET_WIDE = 16'sd128;
    localparam int                SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam logic [SETTLE_BITS-1:0] SETTLE_LAST = SETTLE_BITS'(SETTLE_CYCLES - 1);

    localparam logic [1:0] LEVEL_MID  = 2'd0;
    localparam logic [1:0] LEVEL_LOW  = 2'd1;
    localparam logic [1:0] LEVEL_HIGH = 2'd2;

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;
    typedef enum logic [1:0] {BINARY, REACH_LOW, REACH_HIGH, PARK} phase_t;

    state_t                 state;
    phase_t                 phase;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [2:0]             bit_index;
    logic [1:0]             checks;
    logic [9:0]             count_low;
    logic [4:0]             best_band;
    logic [15:0]            best_offset;

    logic signed [15:0] below;
    logic signed [15:0] above;
    logic signed [15:0] span;
    logic signed [15:0] offset;
    logic [15:0]        offset_magnitude;
    logic               centred;
    logic               better;
    logic               slower;
    logic               blocked;

    // Place the target inside the span of vlo and vhi
    always_comb begin
        below  = TARGET_WIDE - $signed({6'd0, count_low});
        above  = $signed({6'd0, count}) - TARGET_WIDE;
        span   = below + above;
        offset = above - below;

        centred = span > 16'sd0 && below * 16'sd5 >= span && above * 16'sd5 >= span;
        slower  = below < above;
        blocked = slower ? band == 5'd31 : band == 5'd0;

        // Rate a band that does not tune as the worst possible
        if (span <= 16'sd0)          offset_magnitude = 16'hffff;
        else if (offset < 16'sd0)    offset_magnitude = 16'(-offset);
        else                         offset_magnitude = 16'(offset);

        better = checks == 2'd0 || offset_magnitude < best_offset;
    end

    // Step through the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= BINARY;
            settle_count <= '0;
            bit_index    <= 3'd4;
            checks       <= '0;
            count_low    <= '0;
            band         <= 5'd16;
            best_band    <= 5'd16;
            best_offset  <= 16'hffff;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state        <= SETTLE;
                phase        <= BINARY;
                settle_count <= '0;
                bit_index    <= 3'd4;
                checks       <= '0;
                band         <= 5'd16;
            end else if (!run) begin
                state <= IDLE;
                if (step_up && band != 5'd31)     band <= band + 5'd1;
                else if (step_down && band != 5'd0) band <= band - 5'd1;
            end else begin
                case (state)
                    SETTLE: begin
                        if (settle_count == SETTLE_LAST && phase == PARK) begin
                            settle_count <= '0;
                            state        <= IDLE;
                            done         <= 1'b1;
                        end else if (settle_count == SETTLE_LAST) begin
                            settle_count <= '0;
                            state        <= MEASURE;
                        end else begin
                            settle_count <= settle_count + 1'b1;
                        end
                    end

                    MEASURE: if (count_valid) begin
                        state <= SETTLE;
                        case (phase)
                            BINARY: begin
                                band[bit_index] <= count > TARGET;
                                if (bit_index == 3'd0) begin
                                    phase <= REACH_LOW;
                                end else begin
                                    band[bit_index - 3'd1] <= 1'b1;
                                    bit_index              <= bit_index - 3'd1;
                                end
                            end

                            REACH_LOW: begin
                                count_low <= count;
                                phase     <= REACH_HIGH;
                            end

                            REACH_HIGH: begin
                                if (better) begin
                                    best_band   <= band;
                                    best_offset <= offset_magnitude;
                                end

                                // Return to vmid before the hold is released
                                if (centred) begin
                                    phase <= PARK;
                                end else if (checks == 2'd2 || blocked) begin
                                    if (!better) band <= best_band;
                                    phase <= PARK;
                                end else begin
                                    band   <= slower ? band + 5'd1 : band - 5'd1;
                                    checks <= checks + 2'd1;
                                    phase  <= REACH_LOW;
                                end
                            end

                            default: ;
                        endcase
                    end

                    default: ;
                endcase
            end
        end
    end

    // Ask for a fresh count once settled
    assign count_restart = state == SETTLE && settle_count == SETTLE_LAST && phase != PARK;

    // Pick the hold level for the reach check
    always_comb begin
        hsel = LEVEL_MID;
        if (state != IDLE && phase == REACH_LOW)  hsel = LEVEL_LOW;
        if (state != IDLE && phase == REACH_HIGH) hsel = LEVEL_HIGH;
    end

endmodule
