`timescale 1ns/1ps

// Read cycles on the model, timed as the model bench times the transistors.
module access_tb;
  logic       CLK = 1'b0, CEN = 1'b1, WEN = 1'b1;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic [2:0] TRIM = '0;
  logic [3:0] Q;

  sram64x4 dut (.*);

  real period_ns = 4000.0;
  int  reads = 0;
  logic [8:0] steps [0:63];
  logic       stored [0:255];
  real edge_ns;
  real change_ns;

  always @(Q) change_ns = $realtime;

  initial begin
    string steps_file, cells_file;
    void'($value$plusargs("period_ns=%f", period_ns));
    if (!$value$plusargs("reads=%d", reads) || reads < 1 || reads > 64) $fatal(1, "access_tb: +reads=N (1 to 64) is needed");
    if (!$value$plusargs("steps=%s", steps_file)) $fatal(1, "access_tb: +steps=FILE is needed");
    if (!$value$plusargs("cells=%s", cells_file)) $fatal(1, "access_tb: +cells=FILE is needed");
    $readmemh(steps_file, steps, 0, reads - 1);
    $readmemb(cells_file, stored);
    for (int index = 0; index < 256; index++) begin
      if ($isunknown(stored[index])) $fatal(1, "access_tb: %s has no bit %0d", cells_file, index);
      dut.\cell [index / 16][index % 16] = stored[index];
    end
    for (int index = 0; index < reads; index++)
      if ($isunknown(steps[index])) $fatal(1, "access_tb: %s has no step %0d", steps_file, index);

    // inputs change at the cycle start, CLK rises a quarter cycle later
    for (int index = 0; index < reads; index++) begin
      {TRIM, A} = steps[index];
      CEN = 1'b0;
      WEN = 1'b1;
      #(0.25 * period_ns) CLK = 1'b1;
      edge_ns = $realtime;
      change_ns = -1.0;
      #(0.5 * period_ns) CLK = 1'b0;
      #(0.25 * period_ns);
      if (change_ns >= edge_ns) $display("access %0d %0d %0h %.3f", index, TRIM, Q, change_ns - edge_ns);
      else $display("access %0d %0d %0h none", index, TRIM, Q);
    end
    $finish;
  end
endmodule
