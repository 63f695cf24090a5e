// Start-up sequencer

module kasro_seq #(
    parameter int BIAS_CYCLES = 1280
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       cal_enable,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic       restart,
    input  logic       band_done,
    input  logic       cal_done,
    input  logic       lock_found,
    input  logic       lock_lost,
    input  logic [9:0] count,
    output logic       en,
    output logic       hold,
    output logic       fd_en,
    output logic       band_start,
    output logic       band_run,
    output logic       band_up,
    output logic       band_down,
    output logic       cal_start,
    output logic       cal_run,
    output logic       lock_run,
    output logic       lock_clear,
    output logic       locked,
    output logic       lol,
    output logic       band_found,
    output logic       acq_fail
);

    localparam logic [9:0]  TARGET           = 10'd128;
    localparam logic [11:0] BIAS_LAST        = 12'(BIAS_CYCLES - 1);
    localparam logic [11:0] ACQUIRE_LAST     = 12'd2047;

    typedef enum logic [2:0] {OFF, BIAS, SEARCH, ACQUIRE, CALIBRATE, LOCKED, LOST, FAILED} state_t;

    state_t      state;
    state_t      next_state;
    logic [11:0] timer;
    logic        timed_out;
    logic        enter_search;
    logic        retry;
    logic        loss;

    // Choose the next state
    always_comb begin
        next_state   = state;
        enter_search = 1'b0;
        retry        = 1'b0;
        loss         = 1'b0;

        case (state)
            OFF:       next_state = BIAS;
            BIAS:      if (timer == BIAS_LAST) enter_search = 1'b1;
            SEARCH:    if (band_done && !band_start) next_state = ACQUIRE;
            ACQUIRE: begin
                if (lock_found && cal_enable && !trim_override)
                    next_state = CALIBRATE;
                else if (lock_found)
                    next_state = LOCKED;
                else if (timer == ACQUIRE_LAST && timed_out)
                    next_state = FAILED;
                else if (timer == ACQUIRE_LAST)
                    retry = 1'b1;
            end
            CALIBRATE: begin
                if (lock_lost)     loss = 1'b1;
                else if (cal_done && !cal_start) next_state = LOCKED;
            end
            LOCKED:    if (lock_lost) loss = 1'b1;
            LOST:      if (auto_relock) enter_search = 1'b1;
            default: ;
        endcase

        if (loss) begin
            if (auto_relock) enter_search = 1'b1;
            else             next_state = LOST;
        end

        // Restart the search on a change of N
        if (restart && state != OFF && state != BIAS) enter_search = 1'b1;

        if (enter_search && band_override) next_state = ACQUIRE;
        else if (enter_search)             next_state = SEARCH;
        if (!enable)                       next_state = OFF;
    end

    // Advance the state and its timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            timer      <= '0;
            timed_out  <= 1'b0;
            band_start <= 1'b0;
            band_up    <= 1'b0;
            band_down  <= 1'b0;
            cal_start  <= 1'b0;
            lock_clear <= 1'b0;
            en         <= 1'b0;
            hold       <= 1'b1;
            fd_en      <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
            band_found <= 1'b0;
            acq_fail   <= 1'b0;
        end else begin
            state <= next_state;

            if (next_state != state || retry || enter_search) timer <= '0;
            else if (timer != 12'hfff)                        timer <= timer + 12'd1;

            if (next_state == ACQUIRE && (state != ACQUIRE || enter_search)) timed_out <= 1'b0;
            else if (retry)                                                  timed_out <= 1'b1;

            // Pulse the band search, calibration and lock detector
            band_start <= enable && enter_search && !band_override;
            band_up    <= retry && !band_override && count > TARGET;
            band_down  <= retry && !band_override && count <= TARGET;
            cal_start  <= next_state == CALIBRATE && state != CALIBRATE;
            lock_clear <= retry || enter_search;

            // Register the outputs
            en     <= next_state != OFF;
            hold   <= next_state == OFF || next_state == BIAS || next_state == SEARCH || next_state == FAILED;
            fd_en  <= next_state == ACQUIRE || next_state == CALIBRATE || next_state == LOCKED || next_state == LOST;
            locked <= next_state == LOCKED;

            // Update the status flags
            if (!enable || (restart && enter_search) || (state == ACQUIRE && lock_found)) lol <= 1'b0;
            else if (loss)                                                             lol <= 1'b1;

            if (!enable || enter_search)                    acq_fail <= 1'b0;
            else if (state == ACQUIRE && next_state == FAILED) acq_fail <= 1'b1;

            if (!enable || (enter_search && !band_override))              band_found <= 1'b0;
            else if ((enter_search && band_override) || (state == SEARCH && band_done && !band_start)) band_found <= 1'b1;
        end
    end

    assign band_run = state == SEARCH;
    assign cal_run  = state == CALIBRATE;
    assign lock_run = state == ACQUIRE || state == CALIBRATE || state == LOCKED;

endmodule
