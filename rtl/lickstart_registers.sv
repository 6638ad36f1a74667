// ---------------------------------------------------------------------------
// lickstart_registers.sv  register block on the reference clock
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_registers (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,

    output logic [1:0]  sel,
    output logic        standby,
    output logic        recalibrate,
    output logic        manual,
    output logic        selftest,
    output logic [6:0]  manual_coarse,
    output logic [6:0]  manual_units,
    output logic [4:0]  manual_trim,
    output logic [4:0]  manual_presets,
    output logic [7:0]  manual_band,
    output logic [5:0]  ki_acquire,
    output logic [5:0]  ki_wide,
    output logic [5:0]  ki_narrow,
    output logic [2:0]  prop_acquire,
    output logic [1:0]  prop_wide,
    output logic [1:0]  prop_narrow,
    output logic [4:0]  acquire_changes,
    output logic [4:0]  gear_changes,
    output logic [7:0]  fine_gain,

    input  logic [7:0]  status,
    input  logic [7:0]  monitor_error,
    input  logic [6:0]  coarse,
    input  logic [6:0]  units,
    input  logic [4:0]  trim,
    input  logic [4:0]  presets,
    input  logic [7:0]  band_units,
    input  logic [3:0]  state,
    input  logic [2:0]  selftest_status
);

    // addresses
    localparam logic [3:0] CONTROL  = 4'd0;
    localparam logic [3:0] KI_ACQ   = 4'd1;
    localparam logic [3:0] KI_WIDE  = 4'd2;
    localparam logic [3:0] KI_NAR   = 4'd3;
    localparam logic [3:0] PROP     = 4'd4;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] GEAR     = 4'd6;
    localparam logic [3:0] GAIN     = 4'd7;
    localparam logic [3:0] STATUS   = 4'd8;
    localparam logic [3:0] MONITOR  = 4'd9;
    localparam logic [3:0] COARSE   = 4'd10;
    localparam logic [3:0] UNITS    = 4'd11;
    localparam logic [3:0] TRIM     = 4'd12;
    localparam logic [3:0] PRESETS  = 4'd13;
    localparam logic [3:0] BAND     = 4'd14;
    localparam logic [3:0] SEQUENCE = 4'd15;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            sel             <= 2'd2;
            standby         <= 1'b0;
            recalibrate     <= 1'b0;
            manual          <= 1'b0;
            selftest        <= 1'b0;
            manual_coarse   <= 7'd64;
            manual_units    <= 7'd32;
            manual_trim     <= '0;
            manual_presets  <= '0;
            manual_band     <= '0;
            ki_acquire      <= 6'd12;
            ki_wide         <= 6'd2;
            ki_narrow       <= 6'd1;
            prop_acquire    <= 3'd4;
            prop_wide       <= 2'd3;
            prop_narrow     <= 2'd1;
            acquire_changes <= 5'd6;
            gear_changes    <= 5'd2;
            fine_gain       <= 8'd64;
        end else begin
            recalibrate <= 1'b0;
            selftest    <= 1'b0;

            // A write to a code address stores a manual start code, while a
            // read of it returns the live code.
            if (reg_write)
                case (reg_addr)
                    CONTROL: begin
                        sel         <= reg_wdata[1:0];
                        standby     <= reg_wdata[2];
                        recalibrate <= reg_wdata[3];
                        manual      <= reg_wdata[4];
                        selftest    <= reg_wdata[5];
                    end
                    KI_ACQ:  ki_acquire      <= reg_wdata[5:0];
                    KI_WIDE: ki_wide         <= reg_wdata[5:0];
                    KI_NAR:  ki_narrow       <= reg_wdata[5:0];
                    PROP:    {prop_narrow, prop_wide, prop_acquire} <= reg_wdata[6:0];
                    ACQUIRE: acquire_changes <= reg_wdata[4:0];
                    GEAR:    gear_changes    <= reg_wdata[4:0];
                    GAIN:    fine_gain       <= reg_wdata;
                    COARSE:  manual_coarse   <= reg_wdata[6:0];
                    UNITS:   manual_units    <= reg_wdata[6:0];
                    TRIM:    manual_trim     <= reg_wdata[4:0];
                    PRESETS: manual_presets  <= reg_wdata[4:0];
                    BAND:    manual_band     <= reg_wdata;
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            CONTROL:  reg_rdata = {3'b0, manual, 1'b0, standby, sel};
            KI_ACQ:   reg_rdata = {2'b0, ki_acquire};
            KI_WIDE:  reg_rdata = {2'b0, ki_wide};
            KI_NAR:   reg_rdata = {2'b0, ki_narrow};
            PROP:     reg_rdata = {1'b0, prop_narrow, prop_wide, prop_acquire};
            ACQUIRE:  reg_rdata = {3'b0, acquire_changes};
            GEAR:     reg_rdata = {3'b0, gear_changes};
            GAIN:     reg_rdata = fine_gain;
            STATUS:   reg_rdata = status;
            MONITOR:  reg_rdata = monitor_error;
            COARSE:   reg_rdata = {1'b0, coarse};
            UNITS:    reg_rdata = {1'b0, units};
            TRIM:     reg_rdata = {3'b0, trim};
            PRESETS:  reg_rdata = {3'b0, presets};
            BAND:     reg_rdata = band_units;
            default:  reg_rdata = {1'b0, selftest_status, state};
        endcase

endmodule
