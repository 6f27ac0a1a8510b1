`timescale 1ns / 1ps

module mode_reg_tb;

  localparam logic [7:0] KEY            = 8'hA6;
  localparam time        PERIOD         = 100ns;   // 10 MHz test clock
  localparam time        DRIVE_DELAY    = 25ns;    // inputs change this long after the falling edge
  localparam time        CHECK_DELAY    = 30ns;    // outputs are compared this long after an edge
  localparam int         RANDOM_FRAMES  = 12000;
  localparam int         MIN_BIN_LOADS  = 100;
  localparam int         MAX_REPORTS    = 20;

  localparam logic [1:0] MODE_NORMAL  = 2'b00;
  localparam logic [1:0] MODE_INJECT  = 2'b01;
  localparam logic [1:0] MODE_SHORT   = 2'b10;
  localparam logic [1:0] MODE_MONITOR = 2'b11;

  logic test_clk;
  logic test_data;
  logic rst_n;
  logic settle;
  logic short_en;
  logic inject_en;
  logic monitor_en;

  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;
  int seed            = 32'h1D2C_0A6B;

  mode_reg dut (
      .test_clk  (test_clk),
      .test_data (test_data),
      .rst_n     (rst_n),
      .settle    (settle),
      .short_en  (short_en),
      .inject_en (inject_en),
      .monitor_en(monitor_en)
  );

  // REFERENCE MODEL
  // Only bits received since the last reset count, so a frame needs fourteen
  // rising edges after release.
  bit       received[$];
  bit       model_in_reset;
  bit       model_settle;
  bit [1:0] model_mode;
  int       model_loads[8];   // frames taken, indexed by {settle, mode}

  function automatic void model_reset();
    received.delete();
    model_in_reset = 1'b1;
    model_settle   = 1'b0;
    model_mode     = MODE_NORMAL;
  endfunction

  function automatic void model_release();
    model_in_reset = 1'b0;
  endfunction

  function automatic void model_clock(bit value);
    bit [7:0] key_field;
    bit       settle_field;
    bit [1:0] mode_field;
    bit [2:0] check_field;
    int       newest;

    if (model_in_reset) return;
    received.push_back(value);
    if (received.size() > 14) void'(received.pop_front());
    if (received.size() < 14) return;

    for (int i = 0; i < 8; i++) key_field[7 - i] = received[i];
    settle_field = received[8];
    mode_field   = {received[9], received[10]};
    check_field  = {received[11], received[12], received[13]};

    if (key_field == KEY && check_field == ~{settle_field, mode_field}) begin
      model_settle = settle_field;
      model_mode   = mode_field;
      model_loads[{settle_field, mode_field}]++;
    end
  endfunction

  // {settle, short_en, inject_en, monitor_en}
  function automatic logic [3:0] model_outputs();
    logic [2:0] enables;
    case (model_mode)
      MODE_NORMAL:  enables = 3'b000;
      MODE_INJECT:  enables = 3'b010;
      MODE_SHORT:   enables = 3'b100;
      MODE_MONITOR: enables = 3'b001;
    endcase
    return {model_in_reset || model_settle, enables};
  endfunction

  // CHECKING
  function automatic logic [3:0] outputs();
    return {settle, short_en, inject_en, monitor_en};
  endfunction

  function automatic void report(string where, logic [3:0] actual, logic [3:0] expected);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t, %s: outputs %b, expected %b", $time, where, actual, expected);
  endfunction

  function automatic void compare(string where);
    checks++;
    if (outputs() !== model_outputs()) report(where, outputs(), model_outputs());
  endfunction

  // The intended state is written out by hand, so a slip in the model shows too.
  function automatic void expect_state(string where, logic settle_bit, logic [1:0] mode);
    logic [3:0] expected;
    expected = {settle_bit, mode == MODE_SHORT, mode == MODE_INJECT, mode == MODE_MONITOR};
    checks++;
    if (outputs() !== expected) report(where, outputs(), expected);
    if (model_outputs() !== expected) report({where, " (model)"}, model_outputs(), expected);
  endfunction

  function automatic void count_unknown(string where);
    logic [3:0] actual;
    actual = outputs();
    for (int i = 0; i < 4; i++)
      if ($isunknown(actual[i])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0t, %s: outputs %b", $time, where, actual);
      end
  endfunction

  // STIMULUS
  // Every slot is one clock period that starts at a falling edge. Inputs move
  // a quarter period before the rising edge, which leaves 25 ns of setup and
  // 75 ns of hold.
  task automatic clock_bit(logic value);
    #(DRIVE_DELAY) test_data = value;
    #(PERIOD / 2 - DRIVE_DELAY) test_clk = 1'b1;
    model_clock(value);
    #(CHECK_DELAY) compare("after rising edge");
    #(PERIOD / 2 - CHECK_DELAY) test_clk = 1'b0;
  endtask

  task automatic idle_slot(logic value);
    #(DRIVE_DELAY) test_data = value;
    #(PERIOD / 2 - DRIVE_DELAY + CHECK_DELAY) compare("clock stopped");
    #(PERIOD / 2 - CHECK_DELAY);
  endtask

  task automatic reset_slot(logic level);
    #(DRIVE_DELAY) rst_n = level;
    if (level) model_release();
    else model_reset();
    #(CHECK_DELAY) compare(level ? "reset released" : "reset asserted");
    #(PERIOD - DRIVE_DELAY - CHECK_DELAY);
  endtask

  // Sends bits[length-1] first.
  task automatic send_bits(logic [31:0] bits, int length);
    for (int i = length - 1; i >= 0; i--) clock_bit(bits[i]);
  endtask

  function automatic logic [13:0] make_frame(logic [7:0] key, logic settle_bit, logic [1:0] mode);
    return {key, settle_bit, mode, ~{settle_bit, mode}};
  endfunction

  task automatic load(logic settle_bit, logic [1:0] mode);
    send_bits(make_frame(KEY, settle_bit, mode), 14);
  endtask

  // Removes one bit of a frame and closes the gap.
  function automatic logic [12:0] drop_bit(logic [13:0] frame, int position);
    logic [13:0] upper;
    logic [13:0] lower;
    upper = (frame >> (position + 1)) << position;
    lower = frame & ((14'd1 << position) - 1);
    return 13'(upper | lower);
  endfunction

  function automatic int random_below(int limit);
    return int'($unsigned($random(seed)) % limit);
  endfunction

  // RESET TEST
  // Inputs start unknown. Outputs are only counted once rst_n is low.
  task automatic reset_test();
    test_clk  = 1'bx;
    test_data = 1'bz;
    rst_n     = 1'bx;
    #(PERIOD);

    rst_n = 1'b0;
    model_reset();
    #(CHECK_DELAY) count_unknown("reset asserted, clock and data unknown");
    #(PERIOD) test_clk = 1'bz;
    #(CHECK_DELAY) count_unknown("reset held, clock floating");
    test_clk = 1'b0;
    repeat (3) begin
      #(PERIOD / 2) test_clk = 1'b1;
      #(CHECK_DELAY) count_unknown("reset held, clock running, data floating");
      #(PERIOD / 2 - CHECK_DELAY) test_clk = 1'b0;
    end

    #(DRIVE_DELAY) test_data = 1'b0;
    #(PERIOD - DRIVE_DELAY) count_unknown("reset held, inputs driven");
    reset_slot(1'b1);
    count_unknown("reset released");
    repeat (3) idle_slot(1'b0);
    count_unknown("clock stopped after release");
    repeat (20) clock_bit(1'b0);
    count_unknown("zeros after release");
    load(1'b1, MODE_MONITOR);
    count_unknown("first frame");
    send_bits(make_frame(KEY, 1'b0, MODE_INJECT) >> 5, 9);
    reset_slot(1'b0);
    count_unknown("reset asserted mid-frame");
    reset_slot(1'b1);
    count_unknown("second release");
    load(1'b0, MODE_SHORT);
    count_unknown("frame after second release");
  endtask

  // DIRECTED CASES
  task automatic every_mode();
    for (int settle_bit = 0; settle_bit < 2; settle_bit++)
      for (int mode = 0; mode < 4; mode++) begin
        load(settle_bit[0], mode[1:0]);
        expect_state($sformatf("load settle %0d mode %0d", settle_bit, mode), settle_bit[0], mode[1:0]);
      end
  endtask

  // Each bad frame is sent over the opposite state, so a frame wrongly taken
  // always moves some output.
  task automatic bad_frame(string name, logic [13:0] frame);
    logic       base_settle;
    logic [1:0] base_mode;
    base_settle = ~frame[5];
    base_mode   = ~frame[4:3];
    load(base_settle, base_mode);
    send_bits(frame, 14);
    expect_state(name, base_settle, base_mode);
  endtask

  task automatic wrong_keys();
    logic [13:0] frame;
    for (int target = 0; target < 8; target++) begin
      for (int i = 0; i < 8; i++) begin
        frame = make_frame(KEY ^ (8'd1 << i), target[2], target[1:0]);
        bad_frame($sformatf("key bit %0d wrong, target %0d", i, target), frame);
      end
      bad_frame("key inverted", make_frame(~KEY, target[2], target[1:0]));
      bad_frame("key zero", make_frame(8'h00, target[2], target[1:0]));
      bad_frame("key ones", make_frame(8'hFF, target[2], target[1:0]));
    end
  endtask

  task automatic bad_check_bits();
    logic [13:0] frame;
    for (int target = 0; target < 8; target++) begin
      for (int i = 0; i < 3; i++) begin
        frame = make_frame(KEY, target[2], target[1:0]);
        frame[i] = ~frame[i];
        bad_frame($sformatf("check bit %0d wrong, target %0d", i, target), frame);
      end
      frame = {KEY, target[2:0], target[2:0]};
      bad_frame($sformatf("check bits uninverted, target %0d", target), frame);
    end
  endtask

  // A clocked zero ahead of the short frame keeps the previous frame's last
  // bit out of its window. Without it, a frame that lost its first edge is
  // still taken whenever that bit is a one.
  task automatic short_frames();
    logic [13:0] frame;
    for (int position = 0; position < 14; position++) begin
      load(1'b0, MODE_MONITOR);
      clock_bit(1'b0);
      frame = make_frame(KEY, 1'b1, MODE_INJECT);
      send_bits(drop_bit(frame, position), 13);
      expect_state($sformatf("frame short by edge %0d", position), 1'b0, MODE_MONITOR);
      load(1'b1, MODE_SHORT);
      expect_state($sformatf("full frame after edge %0d lost", position), 1'b1, MODE_SHORT);
    end
  endtask

  task automatic back_to_back();
    int settle_bit;
    int mode;
    for (int i = 0; i < 32; i++) begin
      settle_bit = random_below(2);
      mode       = random_below(4);
      load(settle_bit[0], mode[1:0]);
      expect_state($sformatf("back-to-back frame %0d", i), settle_bit[0], mode[1:0]);
    end
  endtask

  task automatic reset_mid_frame();
    logic [13:0] frame;
    frame = make_frame(KEY, 1'b0, MODE_INJECT);
    for (int sent = 1; sent < 14; sent++) begin
      load(1'b1, MODE_MONITOR);
      send_bits(frame >> (14 - sent), sent);
      reset_slot(1'b0);
      expect_state($sformatf("reset after %0d bits", sent), 1'b1, MODE_NORMAL);
      if (sent % 2) clock_bit(1'b1);
      else idle_slot(1'b1);
      reset_slot(1'b1);
      expect_state($sformatf("release after %0d bits", sent), 1'b0, MODE_NORMAL);
      send_bits(frame, 14 - sent);
      expect_state($sformatf("rest of frame after %0d bits", sent), 1'b0, MODE_NORMAL);
      send_bits(frame, 14);
      expect_state($sformatf("full frame after reset at %0d bits", sent), 1'b0, MODE_INJECT);
    end
  endtask

  // RANDOM RUN
  task automatic random_gap();
    int choice;
    choice = random_below(10);
    if (choice < 4) return;
    if (choice < 7) repeat (1 + random_below(5)) idle_slot(random_below(2));
    else repeat (1 + random_below(6)) clock_bit(random_below(2));
  endtask

  task automatic random_reset(int bits_before, logic [13:0] frame, int length);
    send_bits(frame >> (length - bits_before), bits_before);
    reset_slot(1'b0);
    repeat (random_below(4)) begin
      if (random_below(2)) clock_bit(random_below(2));
      else idle_slot(random_below(2));
    end
    reset_slot(1'b1);
    send_bits(frame, length - bits_before);
  endtask

  task automatic random_run();
    logic [13:0] frame;
    int          length;
    int          kind;
    int          resets;

    resets = 0;
    for (int i = 0; i < RANDOM_FRAMES; i++) begin
      frame  = make_frame(KEY, random_below(2), random_below(4));
      length = 14;
      kind   = random_below(100);

      if (kind < 45) begin
        // valid frame as it is
      end else if (kind < 65) begin
        repeat (1 + random_below(3)) frame[random_below(14)] ^= 1'b1;
      end else if (kind < 75) begin
        length = 1 + random_below(13);
        frame  = frame >> (14 - length);
      end else if (kind < 85) begin
        frame  = drop_bit(frame, random_below(14));
        length = 13;
      end else begin
        frame  = 14'($random(seed));
      end

      random_gap();
      if (random_below(100) == 0) begin
        random_reset(random_below(length + 1), frame, length);
        resets++;
      end else begin
        send_bits(frame, length);
      end
    end

    $display("random run: %0d frames, %0d resets", RANDOM_FRAMES, resets);
    for (int bin = 0; bin < 8; bin++) begin
      $display("random run: settle %0d mode %0d taken %0d times", bin[2], bin[1:0], model_loads[bin]);
      if (model_loads[bin] < MIN_BIN_LOADS) begin
        failures++;
        $display("FAIL random run: settle %0d mode %0d taken fewer than %0d times", bin[2], bin[1:0],
                 MIN_BIN_LOADS);
      end
    end
  endtask

  // SEQUENCE
  initial begin
    void'($value$plusargs("seed=%d", seed));
    $timeformat(-9, 0, " ns", 0);

    reset_test();

    test_clk  = 1'b0;
    test_data = 1'b0;
    reset_slot(1'b0);
    compare("reset");
    reset_slot(1'b1);

    every_mode();
    wrong_keys();
    bad_check_bits();
    short_frames();
    back_to_back();
    reset_mid_frame();

    for (int bin = 0; bin < 8; bin++) model_loads[bin] = 0;
    random_run();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
