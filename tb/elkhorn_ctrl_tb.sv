// ----------------------------------------------------------------------------
// elkhorn_ctrl_tb.sv    self-checking bench for the setting decoder
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module elkhorn_ctrl_tb;

  `include "elkhorn_codes.svh"

  localparam real        CLOCK_PERIOD  = 20.0;
  localparam int         RELEASE_EDGES = 2;     // reset synchronizer depth
  localparam int         DECISION_LAG  = 2;     // setting synchronizer depth
  localparam int         RANDOM_CYCLES = 20000;
  localparam int         MAX_SAMPLES   = 1 << 16;
  localparam int         SETTINGS      = 3;     // A, B and C
  localparam logic [1:0] RESERVED      = 2'd3;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic [1:0] setting = 2'd0;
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

  int failures = 0;

  // ----------------------------------------------------------------------------
  // Setting table
  // ----------------------------------------------------------------------------

  // The reserved value decodes to unknown, so a model that lets it through
  // can never match the outputs.
  function automatic logic [5:0] c_code_of(logic [1:0] value);
    case (value)
      2'd0:    return C_CODE_A;
      2'd1:    return C_CODE_B;
      2'd2:    return C_CODE_C;
      default: return 6'bx;
    endcase
  endfunction

  function automatic logic [4:0] r_code_of(logic [1:0] value);
    case (value)
      2'd0:    return R_CODE_A;
      2'd1:    return R_CODE_B;
      2'd2:    return R_CODE_C;
      default: return 5'bx;
    endcase
  endfunction

  function automatic logic gain_low_of(logic [1:0] value);
    case (value)
      2'd0:    return 1'b0;
      2'd1:    return 1'b0;
      2'd2:    return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  function automatic string name_of(logic [1:0] value);
    case (value)
      2'd0:    return "A";
      2'd1:    return "B";
      2'd2:    return "C";
      default: return "reserved";
    endcase
  endfunction

  // Two settings with the same code pair would hide a decoder that loads
  // one in place of the other, so the bench refuses such a table.
  task automatic check_distinct_codes();
    for (int first = 0; first < SETTINGS; first++) begin
      for (int second = first + 1; second < SETTINGS; second++) begin
        if ({c_code_of(first[1:0]), r_code_of(first[1:0])} ===
            {c_code_of(second[1:0]), r_code_of(second[1:0])}) begin
          failures++;
          $display("error: settings %s and %s share the codes C %0d R %0d", name_of(first[1:0]),
                   name_of(second[1:0]), c_code_of(first[1:0]), r_code_of(first[1:0]));
        end
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------

  // The model keeps every setting sampled since reset was released and
  // derives the outputs from that history: a value counts once two
  // consecutive samples hold it, and it reaches the outputs DECISION_LAG
  // edges after the second of them.
  int         edges_since_release;
  int         sample_count;
  logic [1:0] samples[MAX_SAMPLES];

  logic [1:0] expect_setting;
  logic [5:0] expect_c;
  logic [4:0] expect_r;
  logic       expect_gain;
  logic       expect_error;

  function automatic logic [1:0] sample_at(int index);
    return (index >= 1) ? samples[index] : 2'd0;
  endfunction

  function automatic bit agreed_at(int index);
    return sample_at(index) == sample_at(index - 1);
  endfunction

  function automatic bit reserved_at(int index);
    return sample_at(index) == RESERVED;
  endfunction

  task automatic predict();
    int newest;
    int index;

    newest = sample_count - DECISION_LAG;

    index = newest;
    while (!agreed_at(index)) index--;
    expect_error = reserved_at(index);

    index = newest;
    while (!agreed_at(index) || reserved_at(index)) index--;
    expect_setting = sample_at(index);
    expect_c       = c_code_of(expect_setting);
    expect_r       = r_code_of(expect_setting);
    expect_gain    = gain_low_of(expect_setting);
  endtask

  always @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      edges_since_release = 0;
      sample_count        = 0;
    end else if (edges_since_release < RELEASE_EDGES) begin
      edges_since_release++;
    end else if (sample_count < MAX_SAMPLES - 1) begin
      sample_count++;
      samples[sample_count] = setting;
    end else begin
      $display("error: sample history full at %0t", $time);
      $finish;
    end
    predict();
  end

  // ----------------------------------------------------------------------------
  // Output checker
  // ----------------------------------------------------------------------------

  int checks = 0;
  int cycles_applied[SETTINGS];
  int cycles_reserved[SETTINGS];

  task automatic check(string where);
    checks++;
    if (c_code !== expect_c || r_code !== expect_r || gain_low !== expect_gain ||
        setting_error !== expect_error) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0t: C %b/%b R %b/%b GAIN_LOW %b/%b ERR %b/%b", where, $time,
                 c_code, expect_c, r_code, expect_r, gain_low, expect_gain, setting_error,
                 expect_error);
    end
    if (expect_error) cycles_reserved[expect_setting]++;
    else cycles_applied[expect_setting]++;
  endtask

  always @(negedge clock) check("mid-cycle");

  always @(negedge reset_n) begin
    #1;
    check("reset");
  end

  // ----------------------------------------------------------------------------
  // Settled outputs
  // ----------------------------------------------------------------------------

  // Directed steps compare the outputs with the table as well, so the
  // model and the decoder are not judged only against each other.
  logic [1:0] settled_setting = 2'd0;

  task automatic check_settled(logic [1:0] value, string where);
    logic expect_reserved;

    expect_reserved = (value == RESERVED);
    if (!expect_reserved) settled_setting = value;
    if (c_code !== c_code_of(settled_setting) || r_code !== r_code_of(settled_setting) ||
        gain_low !== gain_low_of(settled_setting) || setting_error !== expect_reserved) begin
      failures++;
      if (failures <= 20)
        $display("mismatch %s at %0t: %s applied over %s, C %b R %b GAIN_LOW %b ERR %b", where,
                 $time, name_of(value), name_of(settled_setting), c_code, r_code, gain_low,
                 setting_error);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus helpers
  // ----------------------------------------------------------------------------

  int seed = 32'h5e77_1a6b;
  int skewed_changes = 0;
  bit skew_covered[4][4][2];

  function automatic int pick(int low, int high);
    return low + ({$random(seed)} % (high - low + 1));
  endfunction

  // Every input edge is placed at least 2 ns from a clock edge, so the
  // sampled value is defined in a zero-delay simulation.
  task automatic wait_cycles(int count);
    repeat (count) @(posedge clock);
  endtask

  task automatic change_together(logic [1:0] value);
    @(posedge clock);
    #(CLOCK_PERIOD / 2);
    setting = value;
  endtask

  // Bit first_bit moves 4 ns before a clock edge, the other bit 3 ns after it.
  task automatic change_skewed(logic [1:0] value, int first_bit);
    skew_covered[setting][value][first_bit] = 1'b1;
    @(posedge clock);
    #(CLOCK_PERIOD - 4.0);
    setting[first_bit] = value[first_bit];
    #7.0;
    setting[1-first_bit] = value[1-first_bit];
    if (setting != value) begin
      failures++;
      $display("error: skewed change did not land");
    end
    skewed_changes++;
  endtask

  task automatic pulse_reset(int low_cycles);
    @(posedge clock);
    #(pick(3, 17));
    reset_n = 1'b0;
    wait_cycles(low_cycles);
    #(CLOCK_PERIOD / 2);
    reset_n = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Directed and random runs
  // ----------------------------------------------------------------------------

  initial begin
    int from;
    int to;
    int mode;
    int bit_index;
    int offset[2];
    bit coverage_short;
    logic [1:0] target;

    check_distinct_codes();

    setting = 2'd1;
    #(3.0 * CLOCK_PERIOD + 7.0);
    reset_n = 1'b1;
    wait_cycles(8);
    check_settled(setting, "release");

    // Every ordered pair, together and with each bit ahead
    for (from = 0; from < 4; from++) begin
      for (to = 0; to < 4; to++) begin
        if (from == to) continue;
        for (mode = 0; mode < 3; mode++) begin
          change_together(from[1:0]);
          wait_cycles(6);
          check_settled(from[1:0], "before change");
          if (mode == 0) change_together(to[1:0]);
          else change_skewed(to[1:0], mode - 1);
          wait_cycles(6);
          check_settled(to[1:0], (mode == 0) ? "change together" : "skewed change");
        end
      end
    end

    // Reset mid-run, in each setting
    for (from = 0; from < 4; from++) begin
      change_together(from[1:0]);
      wait_cycles(5);
      pulse_reset(from + 1);
      settled_setting = 2'd0;
      wait_cycles(8);
      check_settled(from[1:0], "after reset");
    end

    // Random bit changes, one-cycle holds and resets
    repeat (RANDOM_CYCLES) begin
      @(posedge clock);
      if (pick(0, 299) == 0) begin
        #(pick(3, 17));
        reset_n = 1'b0;
        wait_cycles(pick(1, 4));
        #(pick(3, 17));
        reset_n = 1'b1;
      end else begin
        target = setting;
        for (bit_index = 0; bit_index < 2; bit_index++) begin
          offset[bit_index] = pick(2, 18);
          if (pick(0, 5) == 0) target[bit_index] = ~target[bit_index];
        end
        if (offset[0] <= offset[1]) begin
          #(offset[0]) setting[0] = target[0];
          #(offset[1] - offset[0]) setting[1] = target[1];
        end else begin
          #(offset[1]) setting[1] = target[1];
          #(offset[0] - offset[1]) setting[0] = target[0];
        end
      end
    end
    wait_cycles(8);

    // Coverage floor
    coverage_short = (checks < RANDOM_CYCLES);
    for (int index = 0; index < SETTINGS; index++)
      if (cycles_applied[index] == 0 || cycles_reserved[index] == 0) coverage_short = 1'b1;
    for (from = 0; from < 4; from++)
      for (to = 0; to < 4; to++)
        if (from != to && !(skew_covered[from][to][0] && skew_covered[from][to][1]))
          coverage_short = 1'b1;

    $display("checks = %0d, skewed changes %0d", checks, skewed_changes);
    $display("cycles in A %0d, B %0d, C %0d", cycles_applied[0], cycles_applied[1],
             cycles_applied[2]);
    $display("cycles reserved after A %0d, B %0d, C %0d", cycles_reserved[0],
             cycles_reserved[1], cycles_reserved[2]);
    if (coverage_short) begin
      failures++;
      $display("error: coverage short");
    end
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog. A bench that stops here prints no failure count.
  initial begin
    #(CLOCK_PERIOD * (RANDOM_CYCLES * 3 + 10000));
    $display("error: bench timed out before the end");
    $finish;
  end

endmodule
