// ----------------------------------------------------------------------------
// elkhorn_ctrl.sv    setting decoder for the IF tank banks
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module elkhorn_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] SETTING,
    output logic       SETTING_ERROR,
    output logic [5:0] C_CODE,
    output logic [4:0] R_CODE,
    output logic       GAIN_LOW
);

  `include "elkhorn_codes.svh"

  // ----------------------------------------------------------------------------
  // Reset synchronizer
  // ----------------------------------------------------------------------------

  // Assertion reaches every register at once, release waits two edges so
  // that no register leaves reset close to a clock edge.
  logic reset_meta_n;
  logic reset_core_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta_n <= 1'b0;
      reset_core_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_core_n <= reset_meta_n;
    end
  end

  // ----------------------------------------------------------------------------
  // Setting synchronizer and agreement
  // ----------------------------------------------------------------------------

  logic [1:0] setting_meta;
  logic [1:0] setting_sync;
  logic [1:0] setting_last;
  logic       setting_agree;

  always_ff @(posedge CLK or negedge reset_core_n) begin
    if (!reset_core_n) begin
      setting_meta <= 2'd0;
      setting_sync <= 2'd0;
      setting_last <= 2'd0;
    end else begin
      setting_meta <= SETTING;
      setting_sync <= setting_meta;
      setting_last <= setting_sync;
    end
  end

  // A skewed two-bit change shows an intermediate value for one sample
  // only, so it never matches its neighbour and is never decoded.
  assign setting_agree = (setting_sync == setting_last);

  // ----------------------------------------------------------------------------
  // Code registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge reset_core_n) begin
    if (!reset_core_n) begin
      C_CODE        <= C_CODE_A;
      R_CODE        <= R_CODE_A;
      GAIN_LOW      <= 1'b0;
      SETTING_ERROR <= 1'b0;
    end else if (setting_agree) begin
      case (setting_sync)
        2'd0: begin
          C_CODE        <= C_CODE_A;
          R_CODE        <= R_CODE_A;
          GAIN_LOW      <= 1'b0;
          SETTING_ERROR <= 1'b0;
        end
        2'd1: begin
          C_CODE        <= C_CODE_B;
          R_CODE        <= R_CODE_B;
          GAIN_LOW      <= 1'b0;
          SETTING_ERROR <= 1'b0;
        end
        2'd2: begin
          C_CODE        <= C_CODE_C;
          R_CODE        <= R_CODE_C;
          GAIN_LOW      <= 1'b1;
          SETTING_ERROR <= 1'b0;
        end
        default: SETTING_ERROR <= 1'b1;
      endcase
    end
  end

endmodule
