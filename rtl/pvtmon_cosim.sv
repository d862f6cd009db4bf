// Sequencer with packed vectors for d_cosim

// A 10 ps precision lets ngspice step back by a few ps after a rejected time point, which
// d_cosim's Icarus shim reports as an error when it exceeds one tick.
`timescale 1ns / 10ps

module pvtmon_cosim #(
    parameter int SETTLE_CYCLES = 400
) (
    input  logic [9:0]  din,
    output logic [21:0] dout
);

    logic       clk, rst_n, start, cmp;
    logic [1:0] mode, read_sel, code_sel;
    logic       sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1;
    logic [7:0] code_n, code_p, code_t, code_f, code;
    logic       valid, busy;
    logic [2:0] ovf;

    assign {clk, rst_n, start, mode, read_sel, code_sel, cmp} = din;

    pvtmon_seq #(.SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (.*);

    // Show one code at a time because the ivlng bridge fails beyond 32 outputs
    always_comb begin
        case (code_sel)
            2'd0:    code = code_n;
            2'd1:    code = code_p;
            2'd2:    code = code_t;
            default: code = code_f;
        endcase
    end

    assign dout = {sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1,
                   valid, busy, ovf, code};

endmodule
