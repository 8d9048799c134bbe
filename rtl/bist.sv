`timescale 1ns/1ps
// March C- self-test for the sram64x4 macro, one access a clock over the 64 words.
// Each read is compared two edges after its launch, when the macro's Q holds it, and the
// test stops at the first mismatch with that address or passes after the last read.
// The memory pins change on the falling edge, half a cycle clear of the macro's capture
// edge, so the macro still takes an access on the rising edge after its launch.

module bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       mem_cen,
    output logic       mem_wen,
    output logic [5:0] mem_a,
    output logic [3:0] mem_d,
    input  logic [3:0] mem_q,
    output logic       busy,
    output logic       done,
    output logic       pass,
    output logic       fail,
    output logic [5:0] fail_addr
);

    // Elements: 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 up(r0).
    // Element 6 launches nothing and waits for the last compare.
    //
    // Data background: every bit of a word takes the element's value XOR A[0], which puts
    // opposite data on neighbouring columns of a row. Neighbouring rows and neighbouring
    // columns always belong to two different words, so each bit position sees a bit-wise
    // March C- and every stuck-at, transition, inversion and idempotent coupling fault
    // between neighbours is caught at the victim's word. Because successive reads of an
    // element then expect opposite data, a read cut off at the next edge (Q keeps its old
    // value) fails too, except for the first read of elements 2 and 4.
    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [2:0] DRAIN = 3'd6;

    logic [2:0] element;
    logic [5:0] address;
    logic       second;

    logic       single_op;
    logic       descending;
    logic       is_read;
    logic       read_value;
    logic       write_value;
    logic       last_address;

    logic       cmd_cen;
    logic       cmd_wen;
    logic [5:0] cmd_a;
    logic       cmd_d;

    logic       check1_valid, check2_valid;
    logic [5:0] check1_addr, check2_addr;
    logic       check1_data, check2_data;

    // Operation of the current step
    always_comb begin
        single_op    = (element == 3'd0) || (element == LAST_ELEMENT);
        descending   = (element == 3'd3) || (element == 3'd4);
        is_read      = (element != 3'd0) && !second;
        read_value   = (element == 3'd2) || (element == 3'd4);
        write_value  = (element == 3'd1) || (element == 3'd3);
        last_address = descending ? (address == 6'd0) : (address == 6'd63);
    end

    // Sequencer and read check
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            element      <= 3'd0;
            address      <= 6'd0;
            second       <= 1'b0;
            cmd_cen      <= 1'b1;
            cmd_wen      <= 1'b1;
            cmd_a        <= 6'd0;
            cmd_d        <= 1'b0;
            check1_valid <= 1'b0;
            check1_addr  <= 6'd0;
            check1_data  <= 1'b0;
            check2_valid <= 1'b0;
            check2_addr  <= 6'd0;
            check2_data  <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            pass         <= 1'b0;
            fail         <= 1'b0;
            fail_addr    <= 6'd0;
        end else if (!busy) begin
            if (start && !done) begin
                busy    <= 1'b1;
                element <= 3'd0;
                address <= 6'd0;
                second  <= 1'b0;
            end
        end else begin
            check2_valid <= check1_valid;
            check2_addr  <= check1_addr;
            check2_data  <= check1_data;

            // launch
            if (element != DRAIN) begin
                cmd_cen      <= 1'b0;
                cmd_wen      <= is_read;
                cmd_a        <= address;
                cmd_d        <= is_read ? 1'b0 : write_value ^ address[0];
                check1_valid <= is_read;
                check1_addr  <= address;
                check1_data  <= read_value ^ address[0];

                if (!single_op && !second) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (last_address) begin
                        element <= element + 3'd1;
                        address <= (element == 3'd2 || element == 3'd3) ? 6'd63 : 6'd0;
                    end else begin
                        address <= descending ? address - 6'd1 : address + 6'd1;
                    end
                end
            end else begin
                cmd_cen      <= 1'b1;
                cmd_wen      <= 1'b1;
                check1_valid <= 1'b0;
            end

            // Compare with equality so that an unknown Q takes the mismatch branch.
            if (check2_valid) begin
                if (mem_q == {4{check2_data}}) begin
                    if (element == DRAIN && !check1_valid) begin
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        pass    <= 1'b1;
                        cmd_cen <= 1'b1;
                        cmd_wen <= 1'b1;
                    end
                end else begin
                    busy         <= 1'b0;
                    done         <= 1'b1;
                    fail         <= 1'b1;
                    fail_addr    <= check2_addr;
                    cmd_cen      <= 1'b1;
                    cmd_wen      <= 1'b1;
                    check1_valid <= 1'b0;
                    check2_valid <= 1'b0;
                end
            end
        end
    end

    // Memory pins, half a cycle after the command. CEN is high in reset and between runs,
    // so the macro stays deselected.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_cen <= 1'b1;
            mem_wen <= 1'b1;
            mem_a   <= 6'd0;
            mem_d   <= 4'd0;
        end else begin
            mem_cen <= cmd_cen;
            mem_wen <= cmd_wen;
            mem_a   <= cmd_a;
            mem_d   <= {4{cmd_d}};
        end
    end

endmodule
