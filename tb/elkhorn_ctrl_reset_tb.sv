// ----------------------------------------------------------------------------
// elkhorn_ctrl_reset_tb.sv    unknown outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module elkhorn_ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 20.0;

  logic       clock = 1'b0;
  logic       reset_n;
  logic [1:0] setting;
  wire        setting_error;
  wire  [5:0] c_code;
  wire  [4:0] r_code;
  wire        gain_low;

  elkhorn_ctrl dut (
      .CLK          (clock),
      .RST_N        (reset_n),
      .SETTING      (setting),
      .SETTING_ERROR(setting_error),
      .C_CODE       (c_code),
      .R_CODE       (r_code),
      .GAIN_LOW     (gain_low)
  );

  always #(CLOCK_PERIOD / 2) clock = ~clock;

  int reset_unknowns = 0;
  int samples = 0;

  task automatic count_unknowns();
    logic [12:0] outputs;
    outputs = {setting_error, c_code, r_code, gain_low};
    samples++;
    foreach (outputs[index]) if ($isunknown(outputs[index])) reset_unknowns++;
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // Inputs start unknown and the clock runs, so nothing but the reset can
  // define the registers.
  initial begin
    reset_n = 1'bx;
    setting = 2'bxx;
    repeat (3) @(posedge clock);

    #3 reset_n = 1'b0;
    #1 count_unknowns();

    #4 setting = 2'd1;
    repeat (4) begin
      @(negedge clock);
      count_unknowns();
    end

    #3 reset_n = 1'b1;
    repeat (12) begin
      @(negedge clock);
      count_unknowns();
    end

    if (samples != 17) begin
      $display("error: %0d samples taken, 17 expected", samples);
      $finish;
    end
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(CLOCK_PERIOD * 200);
    $display("error: reset test timed out before the end");
    $finish;
  end

endmodule
