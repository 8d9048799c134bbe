`timescale 1ns/1ps

// BIST against the model at one trim code, for the production trim procedure
module trim_tb;

  real period_ns;
  integer trim;
  integer cycles = 0;

  // March C- takes 10 accesses a word, so 1,000 cycles leave room for the BIST's own
  localparam integer cycle_limit = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic mem_cen, mem_wen;
  logic [5:0] mem_a;
  logic [3:0] mem_d, mem_q;
  logic busy, done, pass, fail;
  logic [5:0] fail_addr;
  logic [2:0] code;

  bist bist (
    .clk, .rst_n, .start,
    .mem_cen, .mem_wen, .mem_a, .mem_d, .mem_q,
    .busy, .done, .pass, .fail, .fail_addr
  );

  sram64x4 dut (
    .CLK(clk), .CEN(mem_cen), .WEN(mem_wen), .A(mem_a), .D(mem_d),
    .TRIM(code), .Q(mem_q)
  );

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns) || period_ns <= 0.0) begin
      $display("bist_error = no +period_ns");
      $fatal(1);
    end
    if (!$value$plusargs("trim=%d", trim) || trim < 0 || trim > 7) begin
      $display("bist_error = no +trim code from 0 to 7");
      $fatal(1);
    end
    code = trim[2:0];
  end

  always #(period_ns / 2.0) clk = ~clk;

  // reset over two edges, then one start pulse
  initial begin
    #(0.25 * period_ns);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  end

  always @(posedge clk) begin
    cycles = cycles + 1;
    if (done) begin
      if (pass === 1'b1 && fail === 1'b0)
        $display("bist_result = pass");
      else if (pass === 1'b0 && fail === 1'b1)
        $display("bist_result = fail at %0d", fail_addr);
      else begin
        $display("bist_error = pass %b and fail %b with done", pass, fail);
        $fatal(1);
      end
      $finish;
    end
    if (cycles > cycle_limit) begin
      $display("bist_error = no verdict after %0d cycles", cycle_limit);
      $fatal(1);
    end
  end

endmodule
