// Self-checking testbench of the test-access register against a reference model.
`timescale 1ns / 1ps

module agref_tar_tb;

  localparam real PERIOD = 20.0;
  localparam int RANDOM_CYCLES = 400;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sload = 1'b0;
  logic rst_n = 1'b1;
  wire en_vbe, en_ptat, en_vref, sdo;

  agref_tar dut (.*);

  // REFERENCE MODEL
  logic [3:0] model_shift = 'x;
  logic [2:0] model_enable = 'x;  // {en_vref, en_ptat, en_vbe}

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;
  int seed = 7;

  function automatic logic [2:0] decode(input logic [1:0] code);
    case (code)
      2'b01:   return 3'b001;
      2'b10:   return 3'b010;
      2'b11:   return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  function automatic void model_clock();
    if (!rst_n)
      return;
    if (sload)
      model_enable = decode(model_shift[1:0]);
    else
      model_shift = {model_shift[2:0], sdi};
  endfunction

  function automatic void model_reset();
    model_shift = '0;
    model_enable = '0;
  endfunction

  // CHECKS
  function automatic void expect_bit(input string what, input logic actual, input logic expected);
    checks++;
    if (actual !== expected) begin
      failures++;
      $display("FAIL %0t ns: %s is %b, expected %b", $time, what, actual, expected);
    end
  endfunction

  function automatic void check_outputs();
    expect_bit("en_vbe", en_vbe, model_enable[0]);
    expect_bit("en_ptat", en_ptat, model_enable[1]);
    expect_bit("en_vref", en_vref, model_enable[2]);
    expect_bit("sdo", sdo, model_shift[3]);
  endfunction

  // Every output must be a known 0 while reset is asserted and just after it
  // is released. An x, a z or an enable left on counts once.
  function automatic void check_reset(input string when);
    logic [3:0] outputs;
    outputs = {sdo, en_vref, en_ptat, en_vbe};
    for (int index = 0; index < 4; index++)
      if (outputs[index] !== 1'b0) begin
        unknown_outputs++;
        $display("RESET %0t ns: output %0d is %b %s", $time, index, outputs[index], when);
      end
  endfunction

  // STIMULUS
  // Inputs change while sclk is low, half a period ahead of the rising edge
  task automatic clock_cycle(input logic data, input logic load);
    sdi = data;
    sload = load;
    #(PERIOD / 2);
    sclk = 1'b1;
    model_clock();
    #(PERIOD / 4);
    check_outputs();
    #(PERIOD / 4);
    sclk = 1'b0;
  endtask

  task automatic shift_in(input logic [3:0] word);
    for (int bit_index = 3; bit_index >= 0; bit_index--)
      clock_cycle(word[bit_index], 1'b0);
  endtask

  // Shift the next word in and check the previous one as it leaves on sdo
  task automatic read_back(input logic [3:0] previous, input logic [3:0] next);
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      expect_bit("sdo read-back", sdo, previous[bit_index]);
      clock_cycle(next[bit_index], 1'b0);
    end
  endtask

  task automatic load_and_check(input logic [3:0] word);
    clock_cycle($random(seed), 1'b1);
    expect_bit("en_vbe decode", en_vbe, word[1:0] == 2'b01);
    expect_bit("en_ptat decode", en_ptat, word[1:0] == 2'b10);
    expect_bit("en_vref decode", en_vref, word[1:0] == 2'b11);
    expect_bit("sdo after load", sdo, word[3]);
  endtask

  // Reset is asserted and released a quarter period away from either edge
  task automatic reset_pulse(input int held_cycles);
    #(PERIOD / 4);
    rst_n = 1'b0;
    model_reset();
    #1;
    check_outputs();
    check_reset("with reset asserted");
    for (int cycle = 0; cycle < held_cycles; cycle++)
      clock_cycle($random(seed), cycle[0]);
    #(PERIOD / 4);
    rst_n = 1'b1;
    #1;
    check_outputs();
    check_reset("after reset");
    #(PERIOD / 2 - 2);
  endtask

  // SEQUENCE
  initial begin
    logic [3:0] word;
    logic [3:0] previous;

    // POWER-UP RESET
    #(PERIOD);
    reset_pulse(0);

    // EVERY WORD, LOADED AND READ BACK
    previous = 4'b0000;
    for (int value = 0; value < 16; value++) begin
      word = value[3:0];
      read_back(previous, word);
      load_and_check(word);
      previous = word;
    end
    read_back(previous, 4'b0000);
    load_and_check(4'b0000);

    // LOAD HELD OVER SEVERAL EDGES
    // The chain must hold while sload is high and the selection must not move
    shift_in(4'b1001);
    for (int cycle = 0; cycle < 4; cycle++) begin
      load_and_check(4'b1001);
      expect_bit("chain held by sload", sdo, 1'b1);
    end
    shift_in(4'b0110);
    for (int cycle = 0; cycle < 3; cycle++)
      clock_cycle(cycle[0], 1'b1);
    read_back(4'b0110, 4'b0011);

    // RESET IN THE MIDDLE OF A SHIFT
    shift_in(4'b0011);
    load_and_check(4'b0011);
    clock_cycle(1'b1, 1'b0);
    clock_cycle(1'b0, 1'b0);
    reset_pulse(0);
    read_back(4'b0000, 4'b0110);
    load_and_check(4'b0110);
    clock_cycle(1'b1, 1'b0);
    reset_pulse(3);
    read_back(4'b0000, 4'b1101);
    load_and_check(4'b1101);

    // RANDOM TRAFFIC
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      if ($random(seed) % 40 == 0)
        reset_pulse($unsigned($random(seed)) % 3);
      clock_cycle($random(seed), $random(seed) % 4 == 0);
    end

    // FINAL RESET
    reset_pulse(0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
