// ----------------------------------------------------------------------------
// otp_read_tb.sv: self-checking bench and reset test of the OTP read
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module otp_read_tb;

  localparam real        PERIOD         = 100.0;   // ns, 10 MHz
  localparam int         MAX_CYCLES     = 16;
  localparam int         WATCHDOG       = 40;      // cycles
  localparam int         HOLD_CYCLES    = 4;
  localparam int         MAX_CASES      = 1000;
  localparam logic [5:0] SLOPE_FALLBACK = 6'd31;
  localparam logic [5:0] LEVEL_FALLBACK = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       pin_mode;
  logic [5:0] s_pin;
  logic [5:0] l_pin;
  logic       otp_rd;
  logic       otp_addr;
  logic [7:0] otp_data;
  logic [5:0] s;
  logic [5:0] l;
  logic       fault;
  logic       done;

  cedaro_otp_read dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ==========================================================================
  // OTP port model
  // ==========================================================================
  // The byte of a strobe is driven for exactly the next cycle, and the idle
  // value (X or Z) otherwise, so that a byte sampled a cycle early or late
  // shows up as a wrong code or an unknown output.
  logic [7:0] otp_mem [0:1];
  logic [7:0] otp_idle   = 8'hxx;
  bit         otp_armed  = 1'b0;
  int         strobes;
  logic       strobe_addr [0:7];
  int         protocol_errors;

  always @(posedge clk) begin
    otp_data <= otp_idle;
    if (otp_armed) begin
      if (otp_rd === 1'b1) begin
        if (otp_addr !== 1'b0 && otp_addr !== 1'b1) protocol_errors++;
        else otp_data <= otp_mem[otp_addr];
        if (strobes < 8) strobe_addr[strobes] = otp_addr;
        strobes++;
      end else if (otp_rd !== 1'b0) begin
        protocol_errors++;
      end
    end
  end

  // ==========================================================================
  // Checks
  // ==========================================================================
  int failures = 0;
  int checks   = 0;

  task automatic expect_bits(input string what, input logic [5:0] got,
                             input logic [5:0] want, input int n_case);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL case %0d: %s = %b, expected %b at %0t", n_case, what, got, want, $time);
    end
  endtask

  // Outputs while the read has not ended
  task automatic expect_fallback(input int n_case, input bit in_reset);
    expect_bits("s", s, pin_mode ? s_pin : SLOPE_FALLBACK, n_case);
    expect_bits("l", l, pin_mode ? l_pin : LEVEL_FALLBACK, n_case);
    expect_bits("fault", {5'b0, fault}, 6'd0, n_case);
    expect_bits("done", {5'b0, done}, 6'd0, n_case);
    if (in_reset) begin
      expect_bits("otp_rd", {5'b0, otp_rd}, 6'd0, n_case);
      expect_bits("otp_addr", {5'b0, otp_addr}, 6'd0, n_case);
    end
  endtask

  task automatic reset_for(input int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
  endtask

  // ==========================================================================
  // One case: reset, optional reset in mid-read, read, result
  // ==========================================================================
  int read_cycles_max = 0;

  task automatic run_case(input int n_case, input logic [7:0] byte0, input logic [7:0] byte1,
                          input logic [5:0] s_exp, input logic [5:0] l_exp,
                          input logic fault_exp, input int cut);
    int cycles;

    otp_mem[0] = byte0;
    otp_mem[1] = byte1;
    otp_armed  = 1'b1;

    // Reset asserted
    @(negedge clk);
    rst_n = 1'b0;
    #1 expect_fallback(n_case, 1'b1);
    repeat (3) begin
      @(negedge clk);
      expect_fallback(n_case, 1'b1);
    end

    // Reset again after `cut` cycles, in mid-read or after the end
    if (cut > 0) begin
      rst_n = 1'b1;
      repeat (cut) begin
        @(negedge clk);
        if (done !== 1'b1) expect_fallback(n_case, 1'b0);
      end
      #(PERIOD / 4) rst_n = 1'b0;
      #1 expect_fallback(n_case, 1'b1);
      repeat (2) begin
        @(negedge clk);
        expect_fallback(n_case, 1'b1);
      end
    end

    // Read
    strobes = 0;
    rst_n   = 1'b1;
    cycles  = 0;
    while (done !== 1'b1 && cycles < WATCHDOG) begin
      @(negedge clk);
      cycles++;
      if (done !== 1'b1) expect_fallback(n_case, 1'b0);
    end
    checks++;
    if (done !== 1'b1 || cycles > MAX_CYCLES) begin
      failures++;
      $display("FAIL case %0d: done after %0d cycles (at most %0d)", n_case, cycles, MAX_CYCLES);
    end
    if (cycles > read_cycles_max) read_cycles_max = cycles;

    // Result, held
    repeat (HOLD_CYCLES) begin
      expect_bits("s", s, pin_mode ? s_pin : s_exp, n_case);
      expect_bits("l", l, pin_mode ? l_pin : l_exp, n_case);
      expect_bits("fault", {5'b0, fault}, {5'b0, fault_exp}, n_case);
      expect_bits("done", {5'b0, done}, 6'd1, n_case);
      expect_bits("otp_rd", {5'b0, otp_rd}, 6'd0, n_case);
      @(negedge clk);
    end

    // Pins pass straight through
    if (pin_mode) begin
      s_pin = ~s_pin;
      l_pin = l_pin ^ 6'b101010;
      #1 expect_bits("s", s, s_pin, n_case);
      expect_bits("l", l, l_pin, n_case);
    end

    // Strobes: byte 0, then byte 1, one cycle each
    checks++;
    if (strobes != 2 || strobe_addr[0] !== 1'b0 || strobe_addr[1] !== 1'b1 || protocol_errors != 0) begin
      failures++;
      $display("FAIL case %0d: %0d strobes, %0d protocol errors", n_case, strobes, protocol_errors);
    end
    protocol_errors = 0;
    otp_armed = 1'b0;
  endtask

  // ==========================================================================
  // Reset test: output bits that are X or Z
  // ==========================================================================
  int unknown_outputs = 0;
  int reset_samples   = 0;

  task automatic count_unknown();
    logic [15:0] outputs;
    outputs = {otp_rd, otp_addr, s, l, fault, done};
    reset_samples++;
    for (int i = 0; i < 16; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  task automatic reset_read(input int cut);
    int cycles;

    // Reset asserted
    @(negedge clk);
    rst_n = 1'b0;
    #1 count_unknown();
    repeat (3) begin
      @(negedge clk);
      count_unknown();
    end

    // Released, cut again after `cut` cycles, or read to the end
    strobes = 0;
    rst_n   = 1'b1;
    cycles  = 0;
    while (cycles < (cut > 0 ? cut : MAX_CYCLES + HOLD_CYCLES)) begin
      @(negedge clk);
      cycles++;
      count_unknown();
    end
    if (cut > 0) begin
      #(PERIOD / 4) rst_n = 1'b0;
      #1 count_unknown();
    end
  endtask

  task automatic reset_test(input logic [7:0] byte0, input logic [7:0] byte1);
    otp_mem[0] = byte0;
    otp_mem[1] = byte1;
    otp_armed  = 1'b1;

    // From power-up: registers unknown, inputs X, reset then asserted
    pin_mode = 1'b0;
    s_pin    = 6'bxxxxxx;
    l_pin    = 6'bzzzzzz;
    otp_idle = 8'hxx;
    rst_n    = 1'b1;
    #(PERIOD * 2.3);
    rst_n = 1'b0;
    #1 count_unknown();

    // Full reads, and reads cut by reset, X and then Z on the idle port
    reset_read(0);
    for (int cut = 1; cut <= 8; cut++) reset_read(cut);
    otp_idle = 8'hzz;
    reset_read(0);
    for (int cut = 1; cut <= 8; cut++) reset_read(cut);

    // A blank array (fault)
    otp_mem[0] = 8'h00;
    otp_mem[1] = 8'h00;
    reset_read(0);

    // Pin mode with the port undriven
    pin_mode = 1'b1;
    s_pin    = 6'd17;
    l_pin    = 6'd46;
    reset_read(0);
    for (int cut = 1; cut <= 8; cut++) reset_read(cut);

    otp_armed       = 1'b0;
    protocol_errors = 0;
    otp_idle        = 8'hxx;
  endtask

  // ==========================================================================
  // Run
  // ==========================================================================
  initial begin
    string      path;
    int         file;
    int         fields;
    int         n_case;
    logic [7:0] mode_f, byte0_f, byte1_f, s_pin_f, l_pin_f, cut_f, s_exp_f, l_exp_f, fault_f;

    if (!$value$plusargs("vectors=%s", path)) begin
      $display("ERROR: no +vectors=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR: cannot open %s", path);
      $finish;
    end

    // Reset test on the first vector's bytes
    fields = $fscanf(file, "%h %h %h %h %h %h %h %h %h\n", mode_f, byte0_f, byte1_f,
                     s_pin_f, l_pin_f, cut_f, s_exp_f, l_exp_f, fault_f);
    if (fields != 9) begin
      $display("ERROR: vector file %s has no first line", path);
      $finish;
    end
    reset_test(byte0_f, byte1_f);

    // Cases
    n_case = 0;
    while (fields == 9 && n_case < MAX_CASES) begin
      pin_mode = mode_f[0];
      s_pin    = s_pin_f[5:0];
      l_pin    = l_pin_f[5:0];
      run_case(n_case, byte0_f, byte1_f, s_exp_f[5:0], l_exp_f[5:0], fault_f[0], cut_f);
      n_case++;
      fields = $fscanf(file, "%h %h %h %h %h %h %h %h %h\n", mode_f, byte0_f, byte1_f,
                       s_pin_f, l_pin_f, cut_f, s_exp_f, l_exp_f, fault_f);
    end
    if (!$feof(file)) begin
      $display("ERROR: vector line %0d not read", n_case + 1);
      $finish;
    end
    $fclose(file);

    $display("cases = %0d", n_case);
    $display("checks = %0d", checks);
    $display("read_cycles = %0d", read_cycles_max);
    $display("failures = %0d", failures);
    $display("reset_samples = %0d", reset_samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
