// Self-checking Icarus bench of tomtick_ctrl against the model's vectors
`timescale 1ns / 1ps

module tomtick_ctrl_tb;

  localparam time PERIOD = 1000;
  localparam time SETTLE = 100;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       crossing;
  logic       az_mode;
  logic       reset_gate;
  logic       reset_drain;
  logic       pd;
  logic       az;
  logic       ref_phase;
  logic [7:0] code;
  logic       done;

  tomtick_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Vector row and tallies
  int    edge_number;
  int    case_number;
  int    rst_n_row;
  int    start_row;
  int    crossing_row;
  int    az_mode_row;
  int    reset_gate_row;
  int    reset_drain_row;
  int    pd_row;
  int    az_row;
  int    ref_row;
  int    done_row;
  int    code_row;
  int    vectors      = 0;
  int    codes        = 0;
  int    reset_checks = 0;
  int    failures     = 0;
  int    unknown_bits = 0;
  int    done_before  = 0;

  task automatic compare(string name, string when, logic [7:0] got, int expected);
    if (got !== expected[7:0]) begin
      failures++;
      $display("mismatch edge=%0d case=%0d when=%s signal=%s expected=%0d got=%0d",
               edge_number, case_number, when, name, expected, got);
    end
  endtask

  task automatic compare_all(string when);
    compare("reset_gate", when, {7'd0, reset_gate}, reset_gate_row);
    compare("reset_drain", when, {7'd0, reset_drain}, reset_drain_row);
    compare("pd", when, {7'd0, pd}, pd_row);
    compare("az", when, {7'd0, az}, az_row);
    compare("ref", when, {7'd0, ref_phase}, ref_row);
    compare("done", when, {7'd0, done}, done_row);
    compare("code", when, code, code_row);
  endtask

  task automatic count_unknown(string when);
    logic [13:0] outputs;
    int          bits;
    outputs = {reset_gate, reset_drain, pd, az, ref_phase, done, code};
    bits = 0;
    foreach (outputs[i]) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
    end
    reset_checks++;
    if (bits > 0) begin
      unknown_bits += bits;
      $display("unknown edge=%0d case=%0d when=%s bits=%0d outputs=%b",
               edge_number, case_number, when, bits, outputs);
    end
  endtask

  // Inputs change at the falling edge, and at time zero for the first row
  task automatic apply_and_check;
    if (vectors > 0) @(negedge clk);
    start    = start_row[0];
    crossing = crossing_row[0];
    az_mode  = az_mode_row[0];

    // A reset must act before the next clock edge
    if (rst_n_row == 0 && rst_n !== 1'b0) begin
      rst_n = 1'b0;
      #SETTLE;
      count_unknown("before");
      compare_all("before");
    end
    rst_n = rst_n_row[0];

    // az is clocked on the falling edge, so it is checked after it as well
    #SETTLE;
    compare("az", "falling", {7'd0, az}, az_row);

    @(posedge clk);
    #SETTLE;
    if (rst_n_row == 0) count_unknown("after");
    compare_all("after");
    if (done_row == 1 && done_before == 0) codes++;
    done_before = done_row;
    vectors++;
  endtask

  // Icarus 12 takes no string in $fgets, so each line is read into a vector.
  initial begin
    logic [8*256-1:0] line;
    string            path;
    int               length;
    int               file;
    int               fields;

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "error: no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "error: cannot open %s", path);

    // Rows, skipping comments
    length = $fgets(line, file);
    while (length != 0) begin
      if (length > 1 && line[8*length-1 -: 8] != "#") begin
        fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d %d %d %d",
                         edge_number, case_number, rst_n_row, start_row, crossing_row,
                         az_mode_row, reset_gate_row, reset_drain_row, pd_row, az_row,
                         ref_row, done_row, code_row);
        if (fields != 13 || edge_number != vectors + 1) $fatal(1, "error: garbled vector: %0s", line);
        apply_and_check();
      end
      length = $fgets(line, file);
    end
    $fclose(file);

    $display("vectors = %0d", vectors);
    $display("codes = %0d", codes);
    $display("reset_checks = %0d", reset_checks);
    $display("failures = %0d", failures);
    $display("unknown_bits = %0d", unknown_bits);
    $finish(0);
  end

endmodule
