// KASRO control logic

module kasro_ctrl #(
    parameter int BIAS_CYCLES   = 1280,
    parameter int SETTLE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       beat,
    input  logic       qout,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       hold,
    output logic       fd_en,
    output logic       ed_en,
    output logic [1:0] hsel,
    output logic [1:0] nsel,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic [3:0] dac,
    output logic       q_clk,
    output logic       locked,
    output logic       lol
);

    logic [1:0] reset_sync;
    logic       reset_n;

    logic       enable;
    logic       auto_relock;
    logic       cal_enable;
    logic       band_override;
    logic [4:0] band_value;
    logic       trim_override;
    logic [2:0] trim_value;
    logic [7:0] calwait;
    logic       restart;

    logic [9:0] count;
    logic       count_valid;
    logic       count_restart;

    logic       band_start;
    logic       band_run;
    logic       band_up;
    logic       band_down;
    logic       band_done;
    logic [4:0] search_band;

    logic       cal_start;
    logic       cal_run;
    logic       cal_done;
    logic       calibrated;
    logic       cal_flat;
    logic [2:0] cal_code;
    logic [3:0] reading;

    logic       lock_run;
    logic       lock_clear;
    logic       lock_found;
    logic       lock_lost;

    logic       band_found;
    logic       acq_fail;
    logic [2:0] trim_code;

    // Release reset on clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    kasro_regs regs (
        .clk           (clk),
        .rst_n         (reset_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .cal_enable    (cal_enable),
        .nsel          (nsel),
        .band_override (band_override),
        .band_value    (band_value),
        .trim_override (trim_override),
        .trim_value    (trim_value),
        .calwait       (calwait),
        .restart       (restart),
        .locked        (locked),
        .lol           (lol),
        .band_done     (band_found),
        .cal_done      (calibrated),
        .cal_flat      (cal_flat),
        .acq_fail      (acq_fail),
        .band          (band),
        .trim_code     (trim_code),
        .reading       (reading)
    );

    kasro_seq #(
        .BIAS_CYCLES (BIAS_CYCLES)
    ) seq (
        .clk           (clk),
        .rst_n         (reset_n),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .cal_enable    (cal_enable),
        .band_override (band_override),
        .trim_override (trim_override),
        .restart       (restart),
        .band_done     (band_done),
        .cal_done      (cal_done),
        .lock_found    (lock_found),
        .lock_lost     (lock_lost),
        .count         (count),
        .en            (en),
        .hold          (hold),
        .fd_en         (fd_en),
        .band_start    (band_start),
        .band_run      (band_run),
        .band_up       (band_up),
        .band_down     (band_down),
        .cal_start     (cal_start),
        .cal_run       (cal_run),
        .lock_run      (lock_run),
        .lock_clear    (lock_clear),
        .locked        (locked),
        .lol           (lol),
        .band_found    (band_found),
        .acq_fail      (acq_fail)
    );

    kasro_fbcount fbcount (
        .clk         (clk),
        .rst_n       (reset_n),
        .fb_clk      (fb_clk),
        .restart     (count_restart),
        .count       (count),
        .count_valid (count_valid)
    );

    kasro_band #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) search (
        .clk           (clk),
        .rst_n         (reset_n),
        .start         (band_start),
        .run           (band_run),
        .step_up       (band_up),
        .step_down     (band_down),
        .count         (count),
        .count_valid   (count_valid),
        .count_restart (count_restart),
        .band          (search_band),
        .hsel          (hsel),
        .done          (band_done)
    );

    kasro_cal cal (
        .clk        (clk),
        .rst_n      (reset_n),
        .start      (cal_start),
        .run        (cal_run),
        .calwait    (calwait),
        .qout       (qout),
        .ed_en      (ed_en),
        .code       (cal_code),
        .dac        (dac),
        .q_clk      (q_clk),
        .reading    (reading),
        .done       (cal_done),
        .calibrated (calibrated),
        .flat       (cal_flat)
    );

    kasro_lock lock (
        .clk         (clk),
        .rst_n       (reset_n),
        .run         (lock_run),
        .clear       (lock_clear),
        .beat        (beat),
        .count       (count),
        .count_valid (count_valid),
        .found       (lock_found),
        .lost        (lock_lost)
    );

    // Apply the overrides
    always_comb begin
        if (trim_override) trim_code = trim_value > 3'd4 ? 3'd4 : trim_value;
        else               trim_code = cal_code;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            band <= 5'd16;
            trim <= 4'b0011;
        end else begin
            band <= band_override ? band_value : search_band;
            case (trim_code)
                3'd0:    trim <= 4'b0000;
                3'd1:    trim <= 4'b0001;
                3'd2:    trim <= 4'b0011;
                3'd3:    trim <= 4'b0111;
                default: trim <= 4'b1111;
            endcase
        end
    end

endmodule
