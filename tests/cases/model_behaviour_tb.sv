`timescale 1ns/1ps

// Checks of the model's interface, each printing "check NAME pass|fail"
module model_behaviour_tb;
  logic       CLK = 1'b0, CEN = 1'b1, WEN = 1'b1;
  logic [5:0] A = '0;
  logic [3:0] D = '0;
  logic [2:0] TRIM = '0;
  logic [3:0] Q;
  int writes = 0;

  sram64x4 dut (.*);

  always @(dut.written) writes++;

  // write 1 writes, 0 reads, x leaves CEN high
  task automatic cycle(input real period_ns, input logic write, input logic [5:0] address, input logic [3:0] data);
    CEN = $isunknown(write);
    WEN = !write;
    A = address;
    D = data;
    #(0.25 * period_ns) CLK = 1'b1;
    #(0.5 * period_ns) CLK = 1'b0;
    #(0.25 * period_ns);
  endtask

  task automatic check(input string name, input logic condition);
    $display("check %s %s", name, condition ? "pass" : "fail");
  endtask

  initial begin
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_behaviour_tb: +mode= is needed");

    if (mode == "normal") begin
      // write and read back, with the interleave
      cycle(4000, 1, 6'd37, 4'h9);
      check("written_event", writes == 1);
      check("interleave", dut.\cell [9][1] == 1'b1 && dut.\cell [9][5] == 1'b0
                          && dut.\cell [9][9] == 1'b0 && dut.\cell [9][13] == 1'b1);
      cycle(4000, 0, 6'd37, 4'h0);
      check("read_back", Q === 4'h9);

      // a fault imposed on the array shows in the next read
      dut.\cell [9][5] = 1'b1;
      cycle(4000, 0, 6'd37, 4'h0);
      check("imposed_fault", Q === 4'hB);

      // an edge 250 ns after a read's edge cuts it off, so Q keeps its word
      cycle(4000, 1, 6'd2, 4'h6);
      cycle(200, 0, 6'd2, 4'h0);
      cycle(400, 1'bx, 6'd0, 4'h0);
      cycle(4000, 1'bx, 6'd0, 4'h0);
      check("cut_off_read", Q === 4'hB);
      cycle(4000, 0, 6'd2, 4'h0);
      check("read_after_cut", Q === 4'h6);
    end

    if (mode == "slow_cell") begin
      // run with +t_write_ns longer than any pulse: a write leaves the old bits
      dut.\cell [0][0] = 1'b0;
      dut.\cell [0][4] = 1'b0;
      dut.\cell [0][8] = 1'b0;
      dut.\cell [0][12] = 1'b0;
      cycle(4000, 1, 6'd0, 4'hF);
      check("short_pulse_write", writes == 0 && dut.\cell [0][0] == 1'b0);
      cycle(4000, 0, 6'd0, 4'h0);
      check("short_pulse_read", Q === 4'h0);
    end

    if (mode == "weak_cell") begin
      // run with a tiny +i_cell_na: a stored 1 reads as 0
      dut.\cell [3][2] = 1'b1;
      dut.\cell [3][6] = 1'b0;
      dut.\cell [3][10] = 1'b1;
      dut.\cell [3][14] = 1'b0;
      cycle(4000, 0, 6'd14, 4'h0);
      check("weak_cell_read", Q === 4'h0);
    end
    $finish;
  end
endmodule
