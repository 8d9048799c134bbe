`timescale 1ns/1ps

// Real-number model of the sram64x4 macro. A read is timed as the sum of its block
// delays, from the clock edge through decode, the word line, the replica column and the
// trimmed delay line to sense enable and Q, and the bit line is judged against the sense
// trip at sense enable. A write completes when its pulse, set by the write replicas, the
// trimmed delay line and the floor, outlasts the cell's write time. The next clock edge
// cuts off an access that has not ended.
module sram64x4 (
    input  logic       CLK, CEN, WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic [2:0] TRIM,
    output logic [3:0] Q
);

  // Defaults from model_parameters at tt, 0.6 V, 25 C on the schematic blocks
  // (signoff sim signoff/sram64x4.toml model --corner tt).
  real vdd_v              = 0.6;
  real t_decode_ns        = 141.5;
  real t_wordline_ns      = 31.78;
  real t_replica_ns       = 30.03;
  real t_start_ns         = 6.08;
  real t_stage_ns_0       = 18.37;
  real t_stage_ns_1       = 20.70;
  real t_stage_ns_2       = 20.64;
  real t_stage_ns_3       = 25.06;
  real t_stage_ns_4       = 25.56;
  real t_stage_ns_5       = 30.06;
  real t_stage_ns_6       = 30.02;
  real t_stage_ns_7       = 38.03;
  real t_enable_ns        = 11.64;
  real t_sense_ns         = 17.80;
  real i_cell_na          = 1076.0;
  real c_bitline_ff       = 34.95;
  real i_leak_na          = 7.26;
  real v_trip_v           = 0.3161;
  real t_write_decode_ns  = 157.6;
  real t_floor_ns         = 152.8;
  real t_write_replica_ns = 142.1;
  real t_write_start_ns   = 6.64;
  real t_write_end_ns     = 19.19;
  real t_write_ns         = 117.4;

  // cell is a keyword of Verilog configurations, so the storage is the escaped
  // identifier, which names the same thing. A testbench reaches it as dut.\cell [r][c].
  logic \cell [0:15][0:15];
  event written;

  initial begin
    void'($value$plusargs("vdd_v=%f", vdd_v));
    void'($value$plusargs("t_decode_ns=%f", t_decode_ns));
    void'($value$plusargs("t_wordline_ns=%f", t_wordline_ns));
    void'($value$plusargs("t_replica_ns=%f", t_replica_ns));
    void'($value$plusargs("t_start_ns=%f", t_start_ns));
    void'($value$plusargs("t_stage_ns_0=%f", t_stage_ns_0));
    void'($value$plusargs("t_stage_ns_1=%f", t_stage_ns_1));
    void'($value$plusargs("t_stage_ns_2=%f", t_stage_ns_2));
    void'($value$plusargs("t_stage_ns_3=%f", t_stage_ns_3));
    void'($value$plusargs("t_stage_ns_4=%f", t_stage_ns_4));
    void'($value$plusargs("t_stage_ns_5=%f", t_stage_ns_5));
    void'($value$plusargs("t_stage_ns_6=%f", t_stage_ns_6));
    void'($value$plusargs("t_stage_ns_7=%f", t_stage_ns_7));
    void'($value$plusargs("t_enable_ns=%f", t_enable_ns));
    void'($value$plusargs("t_sense_ns=%f", t_sense_ns));
    void'($value$plusargs("i_cell_na=%f", i_cell_na));
    void'($value$plusargs("c_bitline_ff=%f", c_bitline_ff));
    void'($value$plusargs("i_leak_na=%f", i_leak_na));
    void'($value$plusargs("v_trip_v=%f", v_trip_v));
    void'($value$plusargs("t_write_decode_ns=%f", t_write_decode_ns));
    void'($value$plusargs("t_floor_ns=%f", t_floor_ns));
    void'($value$plusargs("t_write_replica_ns=%f", t_write_replica_ns));
    void'($value$plusargs("t_write_start_ns=%f", t_write_start_ns));
    void'($value$plusargs("t_write_end_ns=%f", t_write_end_ns));
    void'($value$plusargs("t_write_ns=%f", t_write_ns));
  end

  function automatic real stage_ns(input logic [2:0] code);
    case (code)
      3'd0: return t_stage_ns_0;
      3'd1: return t_stage_ns_1;
      3'd2: return t_stage_ns_2;
      3'd3: return t_stage_ns_3;
      3'd4: return t_stage_ns_4;
      3'd5: return t_stage_ns_5;
      3'd6: return t_stage_ns_6;
      default: return t_stage_ns_7;
    endcase
  endfunction

  // word line to sense enable: replica, line start, two trimmed stages, SAE driver
  function automatic real read_pulse_ns(input logic [2:0] code);
    return t_replica_ns + t_start_ns + 2.0 * stage_ns(code) + t_enable_ns;
  endfunction

  function automatic real sae_ns(input logic [2:0] code);
    return t_decode_ns + t_wordline_ns + read_pulse_ns(code);
  endfunction

  function automatic real access_ns(input logic [2:0] code);
    return sae_ns(code) + t_sense_ns;
  endfunction

  // WP width: the later of the floor and the write replicas plus the trimmed stages
  function automatic real write_pulse_ns(input logic [2:0] code);
    real replica_path;
    replica_path = t_write_replica_ns + t_write_start_ns + 2.0 * stage_ns(code);
    return (replica_path > t_floor_ns ? replica_path : t_floor_ns) + t_write_end_ns;
  endfunction

  // Bit-line levels at SAE (V). A cell holding 1 discharges its bit line with the read
  // current, a bit line reading 0 droops with the column leakage. nA x ns / fF is mV.
  function automatic real bitline_one_v(input logic [2:0] code);
    real level;
    level = vdd_v - 1e-3 * i_cell_na * read_pulse_ns(code) / c_bitline_ff;
    return level > 0.0 ? level : 0.0;
  endfunction

  function automatic real bitline_zero_v(input logic [2:0] code);
    return vdd_v - 1e-3 * i_leak_na * read_pulse_ns(code) / c_bitline_ff;
  endfunction

  // Each edge starts a new access and so cuts off the one before.
  int unsigned access = 0;

  always @(posedge CLK) begin
    access++;
    if (CEN === 1'b0)
      fork
        if (WEN === 1'b1) read_access(access, A, TRIM);
        else write_access(access, A, D, TRIM, WEN);
      join_none
  end

  task automatic read_access(input int unsigned id, input logic [5:0] address, input logic [2:0] code);
    logic [3:0] sensed;
    logic one_ok, zero_ok;

    // unknown address or trim code
    if ($isunknown(address) || $isunknown(code)) begin
      #(access_ns(3'd7));
      if (id == access) Q <= 'x;
      return;
    end
    one_ok = bitline_one_v(code) < v_trip_v;
    zero_ok = bitline_zero_v(code) > v_trip_v;

    #(sae_ns(code));
    if (id != access) return;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      logic stored;
      stored = \cell [address[5:2]][4 * bit_index + address[1:0]];
      if (stored === 1'b1) sensed[bit_index] = one_ok ? 1'b1 : 1'b0;
      else if (stored === 1'b0) sensed[bit_index] = zero_ok ? 1'b0 : 1'b1;
      else sensed[bit_index] = 1'bx;
    end

    #(t_sense_ns);
    if (id == access) Q <= sensed;
  endtask

  task automatic write_access(input int unsigned id, input logic [5:0] address, input logic [3:0] data,
                              input logic [2:0] code, input logic write_enable);

    // unknown WEN spoils the word
    if (write_enable !== 1'b0) begin
      #(t_write_decode_ns + t_write_ns);
      if (id != access) return;
      if (!$isunknown(address))
        for (int bit_index = 0; bit_index < 4; bit_index++) \cell [address[5:2]][4 * bit_index + address[1:0]] = 1'bx;
      -> written;
      return;
    end
    if ($isunknown(address) || $isunknown(code)) return;

    // A pulse shorter than the cell's write time leaves the old bits.
    if (write_pulse_ns(code) < t_write_ns) return;
    #(t_write_decode_ns + t_write_ns);
    if (id != access) return;
    for (int bit_index = 0; bit_index < 4; bit_index++) \cell [address[5:2]][4 * bit_index + address[1:0]] = data[bit_index];
    -> written;
  endtask

endmodule
