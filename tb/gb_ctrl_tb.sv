// Self-checking testbench of gb_ctrl.
`timescale 1ns / 1ps

module gb_ctrl_tb;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic band = 1'b0;
  logic bias_en, fc, drv_hi, xband, rdy;

  int passes = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int gated_edges = 0;

  gb_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge dut.gated_clk) gated_edges++;

  // CHECKS
  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) passes++;
    else begin
      failures++;
      $display("FAIL %0t ns: %s (bias_en %b fc %b rdy %b xband %b drv_hi %b)", $time, name,
               bias_en, fc, rdy, xband, drv_hi);
    end
  endtask

  task automatic check_known(input string name);
    logic [4:0] outputs;
    outputs = {bias_en, fc, drv_hi, xband, rdy};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      check({name, ": no unknown output"}, 1'b0);
    end else passes++;
  endtask

  // expected is {bias_en, fc, drv_hi, xband, rdy}
  task automatic check_outputs(input string name, input logic [4:0] expected);
    check(name, {bias_en, fc, drv_hi, xband, rdy} === expected);
  endtask

  // STIMULUS TIMING
  // Inputs change 2 ns after the rising edge, as from a sequencer clocked by clk,
  // and outputs are compared at the falling edge.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic to_compare_point;
    @(negedge clk);
  endtask

  // REFERENCE MODEL
  // Counts edges since the wake edge rather than copying the RTL counter.
  logic model_en_q = 1'b0;
  logic model_awake = 1'b0;
  logic model_band = 1'b0;
  int model_age = 0;
  logic model_reset = 1'b1;
  logic model_check = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_reset <= 1'b1;
      model_en_q  <= 1'b0;
      model_awake <= 1'b0;
      model_band  <= 1'b0;
      model_age   <= 0;
    end else if (dut.reset_sync_n !== 1'b1) begin
      model_reset <= 1'b0;
    end else begin
      model_en_q <= en;
      if (!model_en_q) begin
        model_awake <= 1'b0;
        model_age   <= 0;
      end else if (!model_awake || band != model_band) begin
        model_awake <= 1'b1;
        model_band  <= band;
        model_age   <= 0;
      end else model_age <= model_age + 1;
    end
  end

  function automatic logic [4:0] model_outputs();
    logic band_out;
    if (model_reset || dut.reset_sync_n !== 1'b1) return 5'b0;
    band_out = model_awake ? model_band : band;
    return {model_awake, model_awake && model_age < 3, band_out, band_out,
            model_awake && model_age >= 8};
  endfunction

  always @(negedge clk)
    if (model_check) begin
      check_known("compare");
      check_outputs("matches the reference model", model_outputs());
    end

  // DIRECTED HELPERS
  // Wake from asleep and return the edges from en rising to bias_en, the fc
  // width and the edges from bias_en to rdy.
  task automatic measure_wake(output int to_bias, output int fc_width, output int to_ready);
    to_bias  = 0;
    fc_width = 0;
    to_ready = 0;
    en = 1'b1;
    while (!bias_en && to_bias < 20) begin
      @(posedge clk);
      #1;
      to_bias++;
    end
    while (!rdy && to_ready < 20) begin
      if (fc) fc_width++;
      @(posedge clk);
      #1;
      to_ready++;
    end
    #1;
  endtask

  // SEQUENCES
  int to_bias, fc_width, to_ready, edges_before;

  initial begin
    $display("gb_ctrl testbench");
    rst_n = 1'b0;

    // reset with en and band high at the pins
    en   = 1'b1;
    band = 1'b1;
    cycles(4);
    to_compare_point();
    check_known("reset");
    check_outputs("reset gives power-down in S", 5'b00000);

    // release and settle asleep
    en = 1'b0;
    @(posedge clk);
    #1 rst_n = 1'b1;
    cycles(4);
    to_compare_point();
    check_known("after reset");
    check_outputs("asleep after reset, band passes", 5'b00110);
    band = 1'b0;
    #1;
    check_outputs("asleep, band low passes", 5'b00000);

    // clock gate closed while asleep
    edges_before = gated_edges;
    cycles(10);
    check("no gated clock asleep after reset", gated_edges == edges_before);
    model_check = 1'b1;

    // normal wake
    measure_wake(to_bias, fc_width, to_ready);
    check("bias_en two edges after en", to_bias == 2);
    check("fc lasts three cycles", fc_width == 3);
    check("rdy eight cycles after bias_en", to_ready == 8);
    cycles(3);
    to_compare_point();
    check_outputs("awake in S", 5'b10001);

    // burst end
    en = 1'b0;
    cycles(1);
    check("awake one edge after en falls", bias_en === 1'b1);
    cycles(1);
    check_outputs("burst end clears bias_en fc rdy", 5'b00000);
    cycles(2);
    edges_before = gated_edges;
    cycles(10);
    check("no gated clock after burst end", gated_edges == edges_before);
    check_outputs("still asleep", 5'b00000);

    // re-wake
    measure_wake(to_bias, fc_width, to_ready);
    check("re-wake: bias_en two edges after en", to_bias == 2);
    check("re-wake: fc lasts three cycles", fc_width == 3);
    check("re-wake: rdy eight cycles after bias_en", to_ready == 8);
    en = 1'b0;
    cycles(6);
    check_outputs("asleep after second burst", 5'b00000);

    // one-cycle en
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    cycles(1);
    check_outputs("one-cycle en wakes", 5'b11000);
    cycles(1);
    check_outputs("one-cycle en: fc cleared", 5'b00000);
    cycles(10);
    check_outputs("one-cycle en: fc not stuck", 5'b00000);

    // en falling during fc
    en = 1'b1;
    cycles(2);
    check_outputs("fc running", 5'b11000);
    en = 1'b0;
    cycles(1);
    check("fc still high one edge after en falls", fc === 1'b1);
    cycles(1);
    check_outputs("en falling ends fc", 5'b00000);
    cycles(4);

    // band change while enabled
    en = 1'b1;
    cycles(12);
    check_outputs("awake in S before band change", 5'b10001);
    band = 1'b1;
    #1;
    check_outputs("registered band holds until the edge", 5'b10001);
    cycles(1);
    check_outputs("band applied at the next edge with fc", 5'b11110);
    cycles(2);
    check("fc third cycle after band change", fc === 1'b1);
    cycles(1);
    check_outputs("fc ends after three cycles", 5'b10110);
    cycles(5);
    check_outputs("rdy back eight cycles after band change", 5'b10111);
    band = 1'b0;
    cycles(1);
    check_outputs("back to S with fc", 5'b11000);
    cycles(10);

    // band change while asleep
    en = 1'b0;
    cycles(4);
    edges_before = gated_edges;
    band = 1'b1;
    #1;
    check_outputs("asleep: band reaches xband without a clock", 5'b00110);
    cycles(3);
    band = 1'b0;
    #1;
    check_outputs("asleep: band low reaches xband", 5'b00000);
    band = 1'b1;
    cycles(3);
    check("asleep: band change costs no gated clock", gated_edges == edges_before);
    measure_wake(to_bias, fc_width, to_ready);
    check("wake in X: fc lasts three cycles", fc_width == 3);
    check_outputs("wake in X", 5'b10111);
    en = 1'b0;
    cycles(4);

    // random sequences against the model
    for (int cycle = 0; cycle < 3000; cycle++) begin
      if ($urandom_range(0, 9) < 2) en = ~en;
      if ($urandom_range(0, 19) == 0) band = ~band;
      cycles(1);
    end

    // reset while awake
    en = 1'b1;
    band = 1'b1;
    cycles(12);
    model_check = 1'b0;
    #1 rst_n = 1'b0;
    #0.1;
    check_known("asynchronous reset");
    check_outputs("reset asserts without a clock", 5'b00000);
    cycles(3);
    #1 rst_n = 1'b1;
    cycles(1);
    check_outputs("held in reset one edge after release", 5'b00000);
    en = 1'b0;
    cycles(4);
    check_known("after second reset");

    // RESULT
    $display("passes = %0d", passes);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

  initial begin
    #200000;
    $display("failures = %0d", failures + 1);
    $display("FAIL: timeout");
    $finish;
  end

endmodule
