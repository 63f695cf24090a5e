// Register block

module kasro_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       auto_relock,
    output logic       cal_enable,
    output logic [1:0] nsel,
    output logic       band_override,
    output logic [4:0] band_value,
    output logic       trim_override,
    output logic [2:0] trim_value,
    output logic [7:0] calwait,
    output logic       restart,
    input  logic       locked,
    input  logic       lol,
    input  logic       band_done,
    input  logic       cal_done,
    input  logic       cal_flat,
    input  logic       acq_fail,
    input  logic [4:0] band,
    input  logic [2:0] trim_code,
    input  logic [3:0] reading
);

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_BAND    = 4'd1;
    localparam logic [3:0] ADDR_TRIM    = 4'd2;
    localparam logic [3:0] ADDR_CALWAIT = 4'd3;
    localparam logic [3:0] ADDR_STATUS  = 4'd4;
    localparam logic [3:0] ADDR_RESULT0 = 4'd5;
    localparam logic [3:0] ADDR_RESULT1 = 4'd6;

    localparam logic [1:0] NSEL_REFUSED = 2'd3;

    logic ctrl_write;

    // Refuse a CTRL write that asks for N select 3
    assign ctrl_write = reg_we && reg_addr == ADDR_CTRL && reg_wdata[4:3] != NSEL_REFUSED;

    // Write the registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            auto_relock   <= 1'b0;
            cal_enable    <= 1'b1;
            nsel          <= 2'd2;
            band_override <= 1'b0;
            band_value    <= 5'd16;
            trim_override <= 1'b0;
            trim_value    <= 3'd2;
            calwait       <= 8'd68;
            restart       <= 1'b0;
        end else begin
            restart <= ctrl_write && reg_wdata[4:3] != nsel;

            if (ctrl_write) begin
                enable      <= reg_wdata[0];
                auto_relock <= reg_wdata[1];
                cal_enable  <= reg_wdata[2];
                nsel        <= reg_wdata[4:3];
            end

            if (reg_we && reg_addr == ADDR_BAND) begin
                band_override <= reg_wdata[7];
                band_value    <= reg_wdata[4:0];
            end

            if (reg_we && reg_addr == ADDR_TRIM) begin
                trim_override <= reg_wdata[7];
                trim_value    <= reg_wdata[2:0];
            end

            if (reg_we && reg_addr == ADDR_CALWAIT)
                calwait <= reg_wdata;
        end
    end

    // Read the registers
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {3'b000, nsel, cal_enable, auto_relock, enable};
            ADDR_BAND:    reg_rdata = {band_override, 2'b00, band_value};
            ADDR_TRIM:    reg_rdata = {trim_override, 4'b0000, trim_value};
            ADDR_CALWAIT: reg_rdata = calwait;
            ADDR_STATUS:  reg_rdata = {2'b00, acq_fail, cal_flat, cal_done, band_done, lol, locked};
            ADDR_RESULT0: reg_rdata = {trim_code, band};
            ADDR_RESULT1: reg_rdata = {4'b0000, reading};
            default:      reg_rdata = 8'h00;
        endcase
    end

endmodule
