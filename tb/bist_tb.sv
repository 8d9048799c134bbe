`timescale 1ns/1ps
// March C- BIST against the macro model, fault-free and with memory faults

module bist_tb;

    real    period_ns = 1000.0;
    integer trim = 4;
    integer max_cycles = 1000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       mem_cen, mem_wen;
    logic [5:0] mem_a;
    logic [3:0] mem_d, mem_q, model_q;
    logic       busy, done, pass, fail;
    logic [5:0] fail_addr;

    bist bist (
        .clk, .rst_n, .start,
        .mem_cen, .mem_wen, .mem_a, .mem_d, .mem_q,
        .busy, .done, .pass, .fail, .fail_addr
    );

    sram64x4 dut (
        .CLK(clk), .CEN(mem_cen), .WEN(mem_wen), .A(mem_a), .D(mem_d),
        .TRIM(trim[2:0]), .Q(model_q)
    );

    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("trim=%d", trim));
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // Q as the BIST sees it. A read cut off at the next edge leaves Q at its old value,
    // which the bench imposes on the reads of one address. The hold changes with
    // nonblocking assignments so that the BIST samples Q before it at the same edge.
    integer     cut_address = -1;
    logic       cutting = 1'b0;
    logic [3:0] held_q;

    always @(posedge clk) begin
        if (mem_cen === 1'b0 && mem_wen === 1'b1) begin
            if (cut_address >= 0 && mem_a == cut_address[5:0]) begin
                if (!cutting) held_q <= mem_q;
                cutting <= 1'b1;
            end else begin
                cutting <= 1'b0;
            end
        end
    end

    assign mem_q = cutting ? held_q : model_q;

    // Fault under test
    typedef enum {NONE, STUCK, TRANSITION, INVERSION, IDEMPOTENT} kind_t;

    kind_t  kind = NONE;
    integer victim_row, victim_column, aggressor_row, aggressor_column;
    logic   value;
    logic   rising;
    logic   victim_old, aggressor_old;

    function automatic logic [5:0] word_of(input integer row, input integer column);
        return {row[3:0], column[1:0]};
    endfunction

    // A fault acts right after the write that sensitises it, as the model's event allows.
    task automatic impose;
        logic now;
        case (kind)
            STUCK:
                dut.\cell [victim_row][victim_column] = value;
            TRANSITION: begin
                now = dut.\cell [victim_row][victim_column];
                if (victim_old === !rising && now === rising)
                    dut.\cell [victim_row][victim_column] = !rising;
                victim_old = dut.\cell [victim_row][victim_column];
            end
            INVERSION, IDEMPOTENT: begin
                now = dut.\cell [aggressor_row][aggressor_column];
                if (aggressor_old === !rising && now === rising) begin
                    if (kind == INVERSION)
                        dut.\cell [victim_row][victim_column] = !dut.\cell [victim_row][victim_column];
                    else
                        dut.\cell [victim_row][victim_column] = value;
                end
                aggressor_old = now;
            end
            default: ;
        endcase
    endtask

    always @(dut.written) impose();

    // One BIST run and its verdict
    integer cases = 0;
    integer failures = 0;

    task automatic run_case(input string name, input logic expect_fail,
                            input logic [5:0] expect_addr, input logic hold_start);
        integer cycles;
        string  problem;

        rst_n = 1'b0;
        start = 1'b0;
        repeat (2) @(posedge clk);
        victim_old = dut.\cell [victim_row][victim_column];
        aggressor_old = dut.\cell [aggressor_row][aggressor_column];
        if (kind == STUCK) impose();

        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        if (!hold_start) @(negedge clk) start = 1'b0;

        cycles = 0;
        while (done !== 1'b1 && cycles < max_cycles) begin
            @(posedge clk);
            cycles++;
        end

        // done must stay, and a held start must not begin another run
        if (done === 1'b1) repeat (4) @(posedge clk);

        problem = "";
        if (done !== 1'b1)
            problem = $sformatf("no verdict after %0d cycles", cycles);
        else if (busy !== 1'b0)
            problem = "busy with done";
        else if (!expect_fail && !(pass === 1'b1 && fail === 1'b0))
            problem = $sformatf("false fail at %0d (pass %b, fail %b)", fail_addr, pass, fail);
        else if (expect_fail && !(fail === 1'b1 && pass === 1'b0))
            problem = $sformatf("missed (pass %b, fail %b)", pass, fail);
        else if (expect_fail && fail_addr !== expect_addr)
            problem = $sformatf("address %0d, expected %0d", fail_addr, expect_addr);

        cases++;
        if (problem == "") begin
            $display("case %s: right (%0d cycles)", name, cycles);
        end else begin
            failures++;
            $display("case %s: WRONG, %s", name, problem);
        end
        kind = NONE;
    endtask

    task automatic cell_fault(input string name, input kind_t fault, input integer row,
                              input integer column, input logic fault_value);
        kind = fault;
        victim_row = row;
        victim_column = column;
        aggressor_row = row;
        aggressor_column = column;
        value = fault_value;
        rising = fault_value;
        run_case($sformatf("%s_r%0d_c%0d", name, row, column), 1'b1, word_of(row, column), 1'b0);
    endtask

    task automatic coupling_fault(input string name, input kind_t fault, input logic up,
                                  input logic forced, input integer row, input integer column,
                                  input logic along_row, input logic aggressor_first);
        integer first_row, first_column, second_row, second_column;
        first_row = row;
        first_column = column;
        second_row = along_row ? row : row + 1;
        second_column = along_row ? column + 1 : column;
        kind = fault;
        rising = up;
        value = forced;
        if (aggressor_first) begin
            aggressor_row = first_row;
            aggressor_column = first_column;
            victim_row = second_row;
            victim_column = second_column;
        end else begin
            aggressor_row = second_row;
            aggressor_column = second_column;
            victim_row = first_row;
            victim_column = first_column;
        end
        run_case($sformatf("%s_a%0d.%0d_v%0d.%0d", name, aggressor_row, aggressor_column,
                           victim_row, victim_column),
                 1'b1, word_of(victim_row, victim_column), 1'b0);
    endtask

    // Cases
    initial begin : cases_run
        integer index, row, column;
        integer cut_addresses[2] = '{22, 37};
        logic   along_row, aggressor_first;
        string  side;

        victim_row = 0;
        victim_column = 0;
        aggressor_row = 0;
        aggressor_column = 0;
        void'($value$plusargs("max_cycles=%d", max_cycles));

        kind = NONE;
        run_case("fault_free", 1'b0, 6'd0, 1'b0);
        run_case("fault_free_start_held", 1'b0, 6'd0, 1'b1);

        cell_fault("stuck_at_0", STUCK, 0, 0, 1'b0);
        cell_fault("stuck_at_0", STUCK, 9, 14, 1'b0);
        cell_fault("stuck_at_1", STUCK, 15, 15, 1'b1);
        cell_fault("stuck_at_1", STUCK, 6, 3, 1'b1);
        cell_fault("transition_up", TRANSITION, 2, 7, 1'b1);
        cell_fault("transition_up", TRANSITION, 15, 0, 1'b1);
        cell_fault("transition_down", TRANSITION, 0, 15, 1'b0);
        cell_fault("transition_down", TRANSITION, 11, 8, 1'b0);

        // Coupling between neighbouring rows and neighbouring columns of one row, in both
        // orders. The column pairs include the step from A[1:0] = 3 of one bit to
        // A[1:0] = 0 of the next, where the victim's address is the lower one.
        index = 0;
        for (int along = 0; along < 2; along++) begin
            for (int order = 0; order < 2; order++) begin
                for (int variant = 0; variant < 6; variant++) begin
                    along_row = along[0];
                    aggressor_first = order[0];
                    row = (3 * index + 1) % 15;
                    column = (7 * index + 3) % 15;
                    side = {along_row ? "column" : "row", aggressor_first ? "_first" : "_second"};
                    case (variant)
                        0: coupling_fault({"inversion_up_", side}, INVERSION, 1'b1, 1'b0,
                                          row, column, along_row, aggressor_first);
                        1: coupling_fault({"inversion_down_", side}, INVERSION, 1'b0, 1'b0,
                                          row, column, along_row, aggressor_first);
                        2: coupling_fault({"idempotent_up_0_", side}, IDEMPOTENT, 1'b1, 1'b0,
                                          row, column, along_row, aggressor_first);
                        3: coupling_fault({"idempotent_up_1_", side}, IDEMPOTENT, 1'b1, 1'b1,
                                          row, column, along_row, aggressor_first);
                        4: coupling_fault({"idempotent_down_0_", side}, IDEMPOTENT, 1'b0, 1'b0,
                                          row, column, along_row, aggressor_first);
                        default: coupling_fault({"idempotent_down_1_", side}, IDEMPOTENT, 1'b0,
                                                1'b1, row, column, along_row, aggressor_first);
                    endcase
                    index++;
                end
            end
        end

        // reads cut off at one address
        foreach (cut_addresses[i]) begin
            cut_address = cut_addresses[i];
            run_case($sformatf("read_cut_off_%0d", cut_address), 1'b1, cut_address[5:0], 1'b0);
            cut_address = -1;
            cutting = 1'b0;
        end

        // the fault-free run again, after every fault has been lifted
        run_case("fault_free_after", 1'b0, 6'd0, 1'b0);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
