// Start-up testbench

`timescale 1ps / 1fs

module tb_start;

    localparam real REFERENCE_HZ = 250.0e6;
    localparam real STEP_S       = 4.0e-9;
    localparam real BAND_RATIO   = 0.03;
    localparam real GAIN_PER_V   = 0.27;
    localparam real PULL_SHARE   = 0.32;
    localparam real DEAD_ZONE    = 0.004;
    localparam int  LIMIT_CYCLES = 7500;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb_clk = 1'b0;
    logic       beat = 1'b0;
    logic       qout = 1'b0;
    logic [3:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0;

    logic [7:0] reg_rdata;
    logic       en;
    logic       hold;
    logic       fd_en;
    logic       ed_en;
    logic [1:0] hsel;
    logic [1:0] nsel;
    logic [4:0] band;
    logic [3:0] trim;
    logic [3:0] dac;
    logic       q_clk;
    logic       locked;
    logic       lol;

    real vt = 0.35;
    real band16_hz = 6.8e9;
    real ring_hz = 0.0;
    real beat_phase = 0.0;
    real envelope [5] = '{9.5, 6.5, 4.5, 2.5, 7.5};
    bit  kick = 1'b0;
    int  failures = 0;

    kasro_ctrl dut (.*);

    always #2000 clk = ~clk;

    function automatic int ratio(input logic [1:0] select);
        return select == 2'd0 ? 24 : select == 2'd1 ? 28 : 32;
    endfunction

    function automatic int trim_code(input logic [3:0] thermometer);
        return thermometer[0] + thermometer[1] + thermometer[2] + thermometer[3];
    endfunction

    // Step the loop once a reference cycle
    always @(posedge clk) begin
        real level;
        real error;
        level = hsel == 2'd1 ? 0.2 : hsel == 2'd2 ? 0.5 : 0.35;
        ring_hz = en ? band16_hz * $exp(-BAND_RATIO * (real'(band) - 16.0)) * (1.0 + GAIN_PER_V * (vt - 0.35)) : 0.0;
        error = ring_hz / ratio(nsel) / REFERENCE_HZ - 1.0;

        if (hold) vt = vt + (level - vt) * 0.2;
        else if (fd_en) vt = vt - PULL_SHARE * error / GAIN_PER_V;
        if (kick) vt = vt + 0.05;
        if (vt < 0.1) vt = 0.1;
        if (vt > 0.6) vt = 0.6;

        // Let the beat note turn only outside the dead zone
        beat_phase = beat_phase + error * REFERENCE_HZ * STEP_S;
        beat_phase = beat_phase - $floor(beat_phase);
        if (fd_en && (error > DEAD_ZONE || error < -DEAD_ZONE)) beat <= beat_phase >= 0.5;
    end

    // Drive the feedback clock from the ring
    always begin
        if (ring_hz > 1.0e9) #(0.5e12 * ratio(nsel) / ring_hz) fb_clk = ~fb_clk;
        else @(posedge clk);
    end

    // Answer each strobe from the envelope at this trim code
    always @(posedge q_clk) qout <= envelope[trim_code(trim)] > real'(dac);

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (condition) $display("  ok   %s", what);
        else begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    task automatic wait_lock(input string what);
        int cycles;
        cycles = 0;
        while (!locked && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        expect_true(locked, $sformatf("%s: locked after %0.2f us in band %0d at vt %0.3f V", what, cycles * 4.0e-3, band, vt));
        expect_true(cycles < LIMIT_CYCLES, $sformatf("%s: within 30 us", what));
    endtask

    initial begin
        logic [7:0] value;
        logic [7:0] previous;

        #500 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #1000 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Start cold at N = 32
        $display("start test: cold start at N = 32, smallest ripple at code 3");
        write_register(4'd0, 8'h17);
        wait_lock("cold start");
        read_register(4'd4, value);
        expect_true(value[3:0] == 4'b1101, $sformatf("cold start: STATUS %b shows lock, band and calibration done", value));
        read_register(4'd5, value);
        expect_true(value[7:5] == 3'd3 && trim == 4'b0111, $sformatf("cold start: code %0d kept, trim %b", value[7:5], trim));

        // Change N to 24
        $display("start test: N from 32 to 24");
        write_register(4'd0, 8'h07);
        repeat (4) @(posedge clk);
        expect_true(!locked && hold, "N = 24: search started again with hold set");
        wait_lock("N = 24");

        // Try N select 3
        $display("start test: N select 3 refused");
        read_register(4'd0, previous);
        write_register(4'd0, 8'h1f);
        repeat (4) @(posedge clk);
        read_register(4'd0, value);
        expect_true(value == previous && nsel == 2'd0 && locked, $sformatf("refused write: CTRL %h unchanged, still locked", value));

        // Force a loss of lock
        $display("start test: loss of lock with auto_relock set");
        write_register(4'd0, 8'h07);
        kick = 1'b1;
        repeat (40) @(posedge clk);
        kick = 1'b0;
        expect_true(lol && !locked, "loss of lock: lol set, locked cleared");
        wait_lock("relock");
        expect_true(!lol, "relock: lol cleared");

        // Calibrate with flat readings at N = 28
        $display("start test: every reading equal at N = 28");
        envelope = '{5.5, 5.5, 5.5, 5.5, 5.5};
        write_register(4'd0, 8'h0f);
        repeat (4) @(posedge clk);
        wait_lock("N = 28");
        read_register(4'd4, value);
        expect_true(value[4] && trim == 4'b0011, $sformatf("flat readings: cal_flat %b, trim %b", value[4], trim));

        // Stick the quantizer
        $display("start test: quantizer stuck at 1, then at 0");
        envelope = '{99.0, 99.0, 99.0, 99.0, 99.0};
        write_register(4'd0, 8'h17);
        repeat (4) @(posedge clk);
        wait_lock("stuck at 1");
        read_register(4'd6, value);
        expect_true(value == 8'd15 && dut.cal_flat && trim == 4'b0011, $sformatf("stuck at 1: reading %0d, cal_flat, trim %b", value, trim));
        envelope = '{-1.0, -1.0, -1.0, -1.0, -1.0};
        write_register(4'd0, 8'h07);
        repeat (4) @(posedge clk);
        wait_lock("stuck at 0");
        read_register(4'd6, value);
        expect_true(value == 8'd0 && dut.cal_flat && trim == 4'b0011, $sformatf("stuck at 0: reading %0d, cal_flat, trim %b", value, trim));

        // Sweep the target across one band step
        $display("start test: target swept across one band step at N = 32");
        envelope = '{9.5, 6.5, 4.5, 2.5, 7.5};
        for (int quarter = 0; quarter <= 4; quarter++) begin
            write_register(4'd0, 8'h00);
            band16_hz = 6.8e9 * $exp(BAND_RATIO * quarter / 4.0);
            write_register(4'd0, 8'h15);
            wait_lock($sformatf("ring %0d/4 of a band faster", quarter));
            // Allow one count at each level, about a tenth of the span, beyond the middle 60 %
            expect_true(vt > 0.23 && vt < 0.47, $sformatf("ring %0d/4 of a band faster: vt %0.3f V in the middle 60 %% of the window within a count", quarter, vt));
        end

        // Force a band that can't reach
        $display("start test: band 31 forced at N = 32");
        write_register(4'd1, 8'h9f);
        write_register(4'd0, 8'h00);
        write_register(4'd0, 8'h15);
        repeat (6500) @(posedge clk);
        read_register(4'd4, value);
        expect_true(value[5] && !locked && band == 5'd31, $sformatf("band 31 forced: STATUS %b shows acq_fail, band %0d", value, band));

        if (failures == 0) $display("PASS start test");
        else               $display("FAIL start test: %0d checks failed", failures);
        $finish;
    end

endmodule
