`timescale 1ns/1ps
// BIST outputs after reset, from registers that power up unknown

module bist_reset_tb;

    real period_ns = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       mem_cen, mem_wen;
    logic [5:0] mem_a;
    logic [3:0] mem_d, mem_q;
    logic       busy, done, pass, fail;
    logic [5:0] fail_addr;

    bist bist (
        .clk, .rst_n, .start,
        .mem_cen, .mem_wen, .mem_a, .mem_d, .mem_q,
        .busy, .done, .pass, .fail, .fail_addr
    );

    sram64x4 dut (
        .CLK(clk), .CEN(mem_cen), .WEN(mem_wen), .A(mem_a), .D(mem_d),
        .TRIM(3'd4), .Q(mem_q)
    );

    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        forever #(period_ns / 2.0) clk = ~clk;
    end

    wire [21:0] outputs = {mem_cen, mem_wen, mem_a, mem_d, busy, done, pass, fail, fail_addr};

    integer unknown_outputs = 0;
    integer samples = 0;
    integer wrong_reset_values = 0;

    // Every output bit, just before each clock edge
    task automatic sample;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            samples++;
            if ($isunknown(outputs[bit_index])) unknown_outputs++;
        end
    endtask

    // Reset values: memory deselected and read, status all low
    task automatic check_reset_values;
        if (outputs !== {1'b1, 1'b1, 6'd0, 4'd0, 1'b0, 1'b0, 1'b0, 1'b0, 6'd0}) begin
            wrong_reset_values++;
            $display("reset values %b at %0t", outputs, $time);
        end
    endtask

    task automatic cycles(input integer count);
        repeat (count) begin
            @(posedge clk);
            #(period_ns / 4.0) sample();
            @(negedge clk);
            #(period_ns / 4.0) sample();
        end
    endtask

    initial begin
        integer waited;

        // The reset falls from unknown with the clock still, then is held for two edges.
        #(period_ns / 10.0) rst_n = 1'b0;
        #(period_ns / 10.0) sample();
        check_reset_values();
        cycles(2);
        check_reset_values();

        // start low
        @(negedge clk) rst_n = 1'b1;
        cycles(8);
        check_reset_values();

        // start high, through a whole run and after it
        start = 1'b1;
        waited = 0;
        while (done !== 1'b1 && waited < 1000) begin
            cycles(1);
            waited++;
        end
        cycles(8);
        if (done !== 1'b1) $display("no done after %0d cycles", waited);

        // reset again in the middle of a run, with start held high
        rst_n = 1'b0;
        #(period_ns / 10.0) sample();
        check_reset_values();
        @(negedge clk) rst_n = 1'b1;
        cycles(100);
        rst_n = 1'b0;
        #(period_ns / 10.0) sample();
        check_reset_values();
        start = 1'b0;
        cycles(4);
        check_reset_values();

        $display("samples = %0d", samples);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
