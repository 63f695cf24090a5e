// Reset testbench

`timescale 1ps / 1ps

module tb_reset;

    localparam int CHECK_CYCLES = 64;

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

    int failures = 0;

    kasro_ctrl dut (.*);

    // Drive the reference and a slightly slower feedback clock
    always #2000 clk = ~clk;
    always #2010 fb_clk = ~fb_clk;

    // Flag any unknown output
    task automatic check_outputs(input string when);
        logic [40:0] outputs;
        outputs = {reg_rdata, en, hold, fd_en, ed_en, hsel, nsel, band, trim, dac, q_clk, locked, lol};
        if ($isunknown(outputs)) begin
            failures++;
            $display("FAIL %s: unknown output at %0t ps (addr %0d): rdata=%b en=%b hold=%b fd_en=%b ed_en=%b hsel=%b nsel=%b band=%b trim=%b dac=%b q_clk=%b locked=%b lol=%b",
                     when, $time, reg_addr, reg_rdata, en, hold, fd_en, ed_en, hsel, nsel, band, trim, dac,
                     q_clk, locked, lol);
        end
    endtask

    initial begin
        // Assert reset by an edge ahead of the first clock, so no flop sees an unknown reset
        #500 rst_n = 1'b0;
        $display("reset test: rst_n held low for 8 cycles");
        repeat (8) begin
            @(posedge clk);
            #100 check_outputs("in reset");
        end

        // Release between edges, as a pad would
        #1000 rst_n = 1'b1;
        $display("reset test: rst_n released, checking every output for %0d cycles", CHECK_CYCLES);

        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            reg_addr = 4'(cycle);
            @(posedge clk);
            #100 check_outputs("after reset");
            #1500 check_outputs("after reset");
        end

        if (failures == 0) $display("PASS reset test: every output known for %0d cycles", CHECK_CYCLES);
        else               $display("FAIL reset test: %0d unknown samples", failures);
        $finish;
    end

endmodule
