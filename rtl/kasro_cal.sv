// Ripple calibration

module kasro_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic [7:0] calwait,
    input  logic       qout,
    output logic       ed_en,
    output logic [2:0] code,
    output logic [3:0] dac,
    output logic       q_clk,
    output logic [3:0] reading,
    output logic       done,
    output logic       calibrated,
    output logic       flat
);

    localparam logic [2:0] CODE_CENTRE = 3'd2;
    localparam logic [2:0] CODE_LAST   = 3'd4;

    typedef enum logic [2:0] {IDLE, SETTLE, CONVERT, JUDGE, CLOSE} state_t;

    state_t      state;
    logic [2:0]  sweep_code;
    logic [2:0]  chosen_code;
    logic [2:0]  best_code;
    logic [10:0] wait_count;
    logic [1:0]  bit_index;
    logic [1:0]  step;
    logic [3:0]  sar;
    logic [3:0]  min_reading;
    logic [3:0]  max_reading;

    // Sweep the trim codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            sweep_code  <= '0;
            chosen_code <= CODE_CENTRE;
            best_code   <= CODE_CENTRE;
            wait_count  <= '0;
            bit_index   <= '0;
            step        <= '0;
            sar         <= '0;
            q_clk       <= 1'b0;
            min_reading <= '0;
            max_reading <= '0;
            reading     <= '0;
            done        <= 1'b0;
            calibrated  <= 1'b0;
            flat        <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                state      <= SETTLE;
                sweep_code <= '0;
                wait_count <= '0;
                sar        <= '0;
                q_clk      <= 1'b0;
                calibrated <= 1'b0;
                flat       <= 1'b0;
            end else if (!run) begin
                state <= IDLE;
                sar   <= '0;
                q_clk <= 1'b0;
            end else begin
                case (state)
                    // Let the loop settle at this code
                    SETTLE: begin
                        if (wait_count >= {calwait, 3'b000}) begin
                            wait_count <= '0;
                            bit_index  <= 2'd3;
                            step       <= '0;
                            sar        <= 4'b1000;
                            state      <= CONVERT;
                        end else begin
                            wait_count <= wait_count + 11'd1;
                        end
                    end

                    // Resolve one bit every four cycles
                    CONVERT: begin
                        step  <= step + 2'd1;
                        q_clk <= step == 2'd0;
                        if (step == 2'd3) begin
                            sar[bit_index] <= qout;
                            if (bit_index == 2'd0) begin
                                state <= JUDGE;
                            end else begin
                                sar[bit_index - 2'd1] <= 1'b1;
                                bit_index             <= bit_index - 2'd1;
                            end
                        end
                    end

                    // Keep the smallest reading
                    JUDGE: begin
                        reading <= sar;
                        if (sweep_code == 3'd0 || sar < min_reading) begin
                            min_reading <= sar;
                            best_code   <= sweep_code;
                        end
                        if (sweep_code == 3'd0 || sar > max_reading)
                            max_reading <= sar;

                        sar <= '0;
                        if (sweep_code == CODE_LAST) begin
                            state <= CLOSE;
                        end else begin
                            sweep_code <= sweep_code + 3'd1;
                            state      <= SETTLE;
                        end
                    end

                    // Fall back to the centre code when nothing differs
                    CLOSE: begin
                        flat        <= min_reading == max_reading;
                        chosen_code <= min_reading == max_reading ? CODE_CENTRE : best_code;
                        done        <= 1'b1;
                        calibrated  <= 1'b1;
                        state       <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

    assign ed_en = state != IDLE;
    assign code  = state != IDLE ? sweep_code : chosen_code;
    assign dac   = sar;

endmodule
