// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [1:0] read_sel = 2'd0;
    logic       cmp = 1'b0;

    logic       sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1;
    logic [7:0] code_n, code_p, code_t, code_f;
    logic       valid, busy;
    logic [2:0] ovf;

    int unknowns = 0;
    int checks = 0;

    pvtmon_seq dut (.*);

    // Check every output for X or Z
    task automatic check(input string when);
        logic [54:0] outputs;
        outputs = {sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1,
                   code_n, code_p, code_t, code_f, valid, busy, ovf};
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("reset_tb: unknown output %s: %b", when, outputs);
        end
    endtask

    initial begin
        // Assert reset before any clock edge
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 check("with reset asserted, no clock yet");

        // Run the clock in reset
        repeat (4) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            check("in reset with the clock running");
        end

        // Release reset and keep checking
        rst_n = 1'b1;
        repeat (20) begin
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            check("after reset");
        end

        $display("reset_tb: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
