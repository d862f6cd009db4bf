// PVT monitor sequencer and counter

module pvtmon_seq #(
    parameter int SETTLE_CYCLES  = 400,
    parameter int AZ_GAP_CYCLES  = 4,
    parameter int HOLDOFF_CYCLES = 1000,
    // Synchronizer latency plus the comparator's mean delay, removed from every count
    parameter int OFFSET_CYCLES  = 2,
    // Clock cycles in each of the four chop states
    parameter int CHOP_CYCLES    = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] mode,
    input  logic [1:0] read_sel,
    input  logic       cmp,

    output logic       sel_n,
    output logic       sel_p,
    output logic       sel_t,
    output logic       ramp_rst,
    output logic       az,
    output logic       tb_force,
    output logic       tb_read,
    output logic       chop0,
    output logic       chop1,

    output logic [7:0] code_n,
    output logic [7:0] code_p,
    output logic [7:0] code_t,
    output logic [7:0] code_f,
    output logic       valid,
    output logic       busy,
    output logic [2:0] ovf
);

    localparam logic [1:0] MODE_NORMAL    = 2'd0;
    localparam logic [1:0] MODE_FORCE     = 2'd1;
    localparam logic [1:0] MODE_READ      = 2'd2;
    localparam logic [1:0] MODE_READ_COPY = 2'd3;

    localparam logic [1:0] CH_N = 2'd0;
    localparam logic [1:0] CH_P = 2'd1;
    localparam logic [1:0] CH_T = 2'd2;
    localparam logic [1:0] CH_F = 2'd3;

    localparam int COUNT_MAX = 255 + OFFSET_CYCLES;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        AZ_GAP,
        RELEASE,
        COUNT,
        STORE
    } state_t;

    state_t      state;
    logic [1:0]  channel;
    logic [10:0] timer;
    logic [9:0]  count;
    logic [10:0] holdoff;
    logic        release_req;
    logic        ramp_hold;
    logic        cmp_meta;
    logic        cmp_sync;
    logic [1:0]  frame_mode;
    logic [1:0]  frame_sel;
    logic [15:0] held_code;
    logic [1:0]  held_ovf;
    logic [$clog2(4*CHOP_CYCLES)-1:0] chop_count;
    logic        chop_last;

    // Synchronize comparator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_meta <= 1'b0;
            cmp_sync <= 1'b0;
        end else begin
            cmp_meta <= cmp;
            cmp_sync <= cmp_meta;
        end
    end

    // Step the chop state on falling edges
    // The state runs 00, 01, 11, 10 and never stops outside reset, so the PTAT loop sees the
    // same modulation in every mode.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            chop_count <= '0;
        else if (chop_last)
            chop_count <= '0;
        else
            chop_count <= chop_count + 1'b1;
    end

    assign chop_last = chop_count == ($bits(chop_count))'(4 * CHOP_CYCLES - 1);
    assign chop0 = chop_count >= ($bits(chop_count))'(CHOP_CYCLES)
                && chop_count < ($bits(chop_count))'(3 * CHOP_CYCLES);
    assign chop1 = chop_count >= ($bits(chop_count))'(2 * CHOP_CYCLES);

    // Release ramp on falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            ramp_hold <= 1'b1;
        else
            ramp_hold <= !release_req;
    end

    // Hold off after a test mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff <= 11'd0;
        end else begin
            if (mode != MODE_NORMAL)
                holdoff <= 11'(HOLDOFF_CYCLES);
            else if (holdoff != 0)
                holdoff <= holdoff - 11'd1;
        end
    end

    // Step through a frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            channel     <= CH_T;
            timer       <= 11'd0;
            count       <= 10'd0;
            release_req <= 1'b0;
            frame_mode  <= MODE_NORMAL;
            frame_sel   <= CH_F;
            held_code   <= 16'd0;
            held_ovf    <= 2'b00;
            code_n      <= 8'd0;
            code_p      <= 8'd0;
            code_t      <= 8'd0;
            code_f      <= 8'd0;
            valid       <= 1'b0;
            ovf         <= 3'b000;
        end else if (busy && (mode != frame_mode || (frame_mode == MODE_FORCE && read_sel != frame_sel))) begin
            // Abort the frame on any change of mode, or of the channel added in force mode, so
            // that valid stays low and the codes keep the last complete frame
            state       <= IDLE;
            channel     <= CH_T;
            release_req <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    release_req <= 1'b0;
                    channel     <= CH_T;
                    if (start && holdoff == 0 && mode == MODE_NORMAL) begin
                        state       <= SETTLE;
                        channel     <= CH_N;
                        frame_mode  <= MODE_NORMAL;
                        timer       <= 11'd0;
                        valid       <= 1'b0;
                    end else if (start && mode == MODE_FORCE) begin
                        // read_sel 0 to 2 adds that channel's sense current to the forced one
                        state       <= SETTLE;
                        channel     <= CH_F;
                        frame_mode  <= MODE_FORCE;
                        frame_sel   <= read_sel;
                        timer       <= 11'd0;
                    end
                end

                SETTLE: begin
                    timer <= timer + 11'd1;
                    if (timer == 11'(SETTLE_CYCLES - 1)) begin
                        state <= AZ_GAP;
                        timer <= 11'd0;
                    end
                end

                // Release on the falling edge that starts a chop period, so that each ramp
                // integrates whole chop periods from its start
                AZ_GAP: begin
                    if (timer != 11'(AZ_GAP_CYCLES - 1))
                        timer <= timer + 11'd1;
                    else if (chop_last) begin
                        state       <= RELEASE;
                        release_req <= 1'b1;
                    end
                end

                // Ramp falls free on the next falling edge
                RELEASE: begin
                    state <= COUNT;
                    count <= 10'd0;
                end

                COUNT: begin
                    if (cmp_sync || count == 10'(COUNT_MAX)) begin
                        state       <= STORE;
                        release_req <= 1'b0;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                STORE: begin
                    state <= SETTLE;
                    timer <= 11'd0;
                    case (channel)
                        // Hold N and P until the frame completes
                        CH_N, CH_P: begin
                            held_code[channel[0]*8 +: 8] <= result(count);
                            held_ovf[channel[0]]         <= count >= 10'(COUNT_MAX);
                            channel                      <= channel + 2'd1;
                        end
                        CH_T: begin
                            code_n <= held_code[7:0];
                            code_p <= held_code[15:8];
                            code_t <= result(count);
                            ovf    <= {count >= 10'(COUNT_MAX), held_ovf};
                            valid  <= 1'b1;
                            state  <= IDLE;
                        end
                        default: begin
                            code_f  <= result(count);
                            state   <= IDLE;
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

    function automatic logic [7:0] result(input logic [9:0] value);
        if (value <= 10'(OFFSET_CYCLES))
            return 8'd0;
        else if (value >= 10'(COUNT_MAX))
            return 8'd255;
        else
            return 8'(value - 10'(OFFSET_CYCLES));
    endfunction

    assign busy = state != IDLE;

    // Drive analog controls
    always_comb begin
        sel_n    = 1'b0;
        sel_p    = 1'b0;
        sel_t    = 1'b0;
        tb_force = 1'b0;
        tb_read  = 1'b0;
        az       = 1'b1;
        ramp_rst = 1'b1;

        case (mode)
            MODE_FORCE: begin
                tb_force = 1'b1;
                sel_n    = read_sel == CH_N;
                sel_p    = read_sel == CH_P;
                sel_t    = read_sel == CH_T;
            end

            // Pin supplies the sense current while the mirror is off
            MODE_READ: begin
                tb_force = 1'b1;
                sel_n    = read_sel == CH_N;
                sel_p    = read_sel == CH_P;
                sel_t    = read_sel == CH_T;
            end

            MODE_READ_COPY: begin
                tb_read  = 1'b1;
                ramp_rst = 1'b0;
                sel_n    = read_sel == CH_N;
                sel_p    = read_sel == CH_P;
                sel_t    = read_sel == CH_T;
            end

            default: begin
                sel_n = busy && channel == CH_N;
                sel_p = busy && channel == CH_P;
                sel_t = !busy || channel == CH_T;
            end
        endcase

        if (busy && (mode == MODE_NORMAL || mode == MODE_FORCE)) begin
            az       = state == SETTLE;
            ramp_rst = ramp_hold;
        end
    end

endmodule
