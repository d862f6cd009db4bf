// Sequencer bench against the channel model

`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 10.0;
    localparam real VREF = 0.6;
    localparam real EDGE_WINDOW = 0.05;
    localparam int  FRAME_LIMIT = 5000;
    localparam int  ABORT_WAIT = 600;

    // Start is refused for 1000 cycles after a test mode
    localparam int  HOLDOFF = 1000;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [1:0] read_sel = 2'd0;
    logic       cmp;

    logic       sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1;
    logic [7:0] code_n, code_p, code_t, code_f;
    logic       valid, busy;
    logic [2:0] ovf;
    logic [45:0] outputs;

    real i_n = 1.0e-6;
    real i_p = 1.0e-6;
    real i_t = 1.0e-6;
    real i_force = 1.0e-6;
    real c_ramp = 3.0e-12;
    real t_cmp = 7.0;

    int failures = 0;
    int reset_unknowns = 0;
    int unknown_cycles = 0;
    int cases = 0;
    string case_name = "";

    // Expected counts of N, P, T and F, a range only within the edge window
    int count_low [4];
    int count_high [4];

    // Chop state of the bench's own counter, and its value at the last rising edge
    int chop_state = 0;
    int chop_at_edge = 0;
    int chop_errors = 0;
    int release_errors = 0;
    logic ramp_was = 1'b1;

    // Channel added to the forced current (3 for none)
    int force_sel = 3;

    // Codes of the last complete frame
    logic [7:0] last_n = 8'd0, last_p = 8'd0, last_t = 8'd0, last_f = 8'd0;
    logic [2:0] last_ovf = 3'b000;
    logic       last_valid = 1'b0;

    pvtmon_seq dut (.*);

    // Gather the outputs into one vector, since $isunknown misreads a concatenation in Icarus
    assign outputs = {sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1,
                      code_n, code_p, code_t, code_f, valid, busy, ovf};

    channel_model #(.VREF(VREF)) model (.*);

    // Run the 100 MHz clock once enabled
    initial begin
        wait (clock_on);
        forever #(PERIOD / 2) clk = !clk;
    end

    // Step the chop model on falling edges, held at state 00 in reset
    always @(negedge clk or negedge rst_n)
        if (rst_n !== 1'b1)
            chop_state <= 0;
        else
            chop_state <= (chop_state + 1) % chop_period();

    // Check the chop lines against the Gray sequence 00, 01, 11, 10 at every rising edge
    always @(posedge clk) begin
        chop_at_edge <= chop_state;
        if (rst_n === 1'b1 && {chop1, chop0} !== gray(chop_state / dut.CHOP_CYCLES)) begin
            chop_errors++;
            if (chop_errors <= 5)
                $display("seq_tb: chop lines %b%b at chop count %0d", chop1, chop0, chop_state);
        end
    end

    // Check that every ramp starts with a chop period
    // Sample after each falling edge, since the zero-width pulses of the control logic's
    // blocking assignments would trigger an edge-sensitive check.
    always @(negedge clk) #1 begin
        if (rst_n === 1'b1 && ramp_was === 1'b1 && ramp_rst === 1'b0 && busy === 1'b1
                && (mode == 2'd0 || mode == 2'd1) && chop_state != 0) begin
            release_errors++;
            $display("seq_tb: ramp released at chop count %0d", chop_state);
        end
        ramp_was = ramp_rst;
    end

    function automatic int chop_period();
        return 4 * dut.CHOP_CYCLES;
    endfunction

    function automatic logic [1:0] gray(input int step);
        case (step)
            0: return 2'b00;
            1: return 2'b01;
            2: return 2'b11;
            default: return 2'b10;
        endcase
    endfunction

    // Count cycles with an unknown output outside reset
    always @(negedge clk)
        if (rst_n === 1'b1 && $isunknown(outputs))
            unknown_cycles++;

    // Record a failed check
    task automatic fail(input string what);
        failures++;
        $display("seq_tb: FAIL %s: %s", case_name, what);
    endtask

    // Compare four-state values, so that an unknown output fails
    task automatic check(input string what, input logic [31:0] got, input logic [31:0] expected);
        if (got !== expected)
            fail($sformatf("%s is %0d, expected %0d", what, got, expected));
    endtask

    // Close a case, failing it once for any unknown output
    task automatic end_case();
        if (unknown_cycles != 0)
            fail($sformatf("unknown outputs in %0d cycles", unknown_cycles));
        unknown_cycles = 0;
    endtask

    task automatic begin_case(input string name);
        end_case();
        cases++;
        case_name = name;
        $display("seq_tb: case %s", name);
    endtask

    // Derive the count of one conversion from the sequencer's timing.
    // Edge 0 is the rising edge that raises release_req. The ramp is released on the falling
    // edge after it, at T/2, and cmp rises at T/2 + tau with tau = C * VREF / I + t_cmp.
    // The first synchronizer flop takes cmp at edge n, the first rising edge after that, and
    // the second at edge n + 1. COUNT clears the count at edge 1, adds one at each edge from
    // edge 2 on, and stops at edge n + 2 when it sees cmp_sync, so the count is n, or
    // COUNT_MAX if that comes first. A crossing within 50 ps of an edge may be taken on
    // either side in the gates, so both neighbouring counts are accepted only there.
    task automatic expect_count(input int slot, input real amps);
        real tau, edges, low_edges, high_edges;
        int  count_max;

        count_max = 255 + dut.OFFSET_CYCLES;
        tau = c_ramp * VREF / amps * 1.0e9 + t_cmp;
        edges = (PERIOD / 2 + tau) / PERIOD;
        low_edges = edges - EDGE_WINDOW / PERIOD;
        high_edges = edges + EDGE_WINDOW / PERIOD;
        count_low[slot] = $rtoi($floor(low_edges)) + 1;
        count_high[slot] = $rtoi($floor(high_edges)) + 1;
        if (count_low[slot] > count_max)
            count_low[slot] = count_max;
        if (count_high[slot] > count_max)
            count_high[slot] = count_max;
        if (count_low[slot] != count_high[slot])
            $display("seq_tb: note %s: crossing within 50 ps of an edge, counts %0d and %0d accepted",
                     case_name, count_low[slot], count_high[slot]);
    endtask

    // Turn a count into its code and overflow bit, after the fixed subtraction
    function automatic int code_of(input int count);
        if (count >= 255 + dut.OFFSET_CYCLES)
            return 255;
        else if (count <= dut.OFFSET_CYCLES)
            return 0;
        else
            return count - dut.OFFSET_CYCLES;
    endfunction

    function automatic int ovf_of(input int count);
        return count >= 255 + dut.OFFSET_CYCLES;
    endfunction

    // Count the cycles that the gap waits for a chop period to start, given the chop count at
    // the conversion's start edge. The release edge must see the period's last count.
    function automatic int chop_wait(input int chop_start);
        int period;
        period = chop_period();
        return ((period - 1 - chop_start - dut.SETTLE_CYCLES - dut.AZ_GAP_CYCLES) % period + period) % period;
    endfunction

    // Count the cycles of one conversion: settle, gap, chop wait, the release, stop and store
    // edges, and the count
    function automatic int conversion_cycles(input int count, input int chop_start);
        return dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES + chop_wait(chop_start) + 3 + count;
    endfunction

    // Chop count at the start edge of the next conversion
    function automatic int next_chop(input int count, input int chop_start);
        return (chop_start + conversion_cycles(count, chop_start)) % chop_period();
    endfunction

    // Sum the cycles of the first conversions of a frame, from the low or the high counts
    function automatic int frame_cycles(input int conversions, input int chop_start, input bit high);
        int cycles, chop, count;
        cycles = 0;
        chop = chop_start;
        for (int slot = 0; slot < conversions; slot++) begin
            count = high ? count_high[slot] : count_low[slot];
            cycles += conversion_cycles(count, chop);
            chop = next_chop(count, chop);
        end
        return cycles;
    endfunction

    // Set the model and the expected counts of a case
    task automatic set_channel(input real cap, input real amps_n, input real amps_p, input real amps_t,
                               input real amps_force, input real delay);
        c_ramp = cap;
        i_n = amps_n;
        i_p = amps_p;
        i_t = amps_t;
        i_force = amps_force;
        t_cmp = delay;
        expect_count(0, amps_n);
        expect_count(1, amps_p);
        expect_count(2, amps_t);
        expect_count(3, amps_force);
    endtask

    // Check a code against a count range
    task automatic check_code(input string what, input logic [7:0] got, input int slot);
        logic [7:0] low, high;

        low = 8'(code_of(count_low[slot]));
        high = 8'(code_of(count_high[slot]));
        if (got !== low && got !== high)
            fail($sformatf("%s is %0d, expected %0d", what, got, low));
    endtask

    task automatic check_ovf(input int slot);
        logic low, high;

        low = 1'(ovf_of(count_low[slot]));
        high = 1'(ovf_of(count_high[slot]));
        if (ovf[slot] !== low && ovf[slot] !== high)
            fail($sformatf("ovf[%0d] is %b, expected %b", slot, ovf[slot], low));
    endtask

    // Check that the codes still hold the last complete frame
    task automatic check_kept(input string when);
        check({"code_n ", when}, code_n, last_n);
        check({"code_p ", when}, code_p, last_p);
        check({"code_t ", when}, code_t, last_t);
        check({"code_f ", when}, code_f, last_f);
        check({"ovf ", when}, ovf, last_ovf);
    endtask

    // Check the outputs of an idle sequencer in normal mode
    task automatic check_idle(input string when);
        check({"busy ", when}, busy, 0);
        check({"sel_n ", when}, sel_n, 0);
        check({"sel_p ", when}, sel_p, 0);
        check({"sel_t ", when}, sel_t, 1);
        check({"ramp_rst ", when}, ramp_rst, 1);
        check({"az ", when}, az, 1);
        check({"tb_force ", when}, tb_force, 0);
        check({"tb_read ", when}, tb_read, 0);
    endtask

    // Check the outputs against their reset values and count unknown ones
    task automatic check_reset(input string when);
        if ($isunknown(outputs)) begin
            reset_unknowns++;
            $display("seq_tb: unknown output %s: %b", when, outputs);
        end
        check_idle(when);
        check({"code_n ", when}, code_n, 0);
        check({"code_p ", when}, code_p, 0);
        check({"code_t ", when}, code_t, 0);
        check({"code_f ", when}, code_f, 0);
        check({"valid ", when}, valid, 0);
        check({"ovf ", when}, ovf, 0);
    endtask

    // Reset values become the last complete frame
    task automatic forget_frame();
        last_n = 8'd0;
        last_p = 8'd0;
        last_t = 8'd0;
        last_f = 8'd0;
        last_ovf = 3'b000;
        last_valid = 1'b0;
    endtask

    // Pulse start across one rising edge
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // Follow a frame from the falling edge after its start edge to its end, then check it.
    // Pulse start at the listed cycles to show that it is ignored while busy.
    task automatic follow_frame(input bit force_mode, input bit start_while_busy = 1'b0);
        int  cycles, low_cycles, high_cycles, chop_start;
        bit  bad_valid, bad_codes, bad_controls;
        logic [4:0] force_controls;

        start = 1'b0;
        check("busy after the start edge", busy, 1);
        if (!force_mode)
            check("valid after the start edge", valid, 0);

        // Sum the frame length from the expected counts and the chop count at the start edge
        chop_start = chop_at_edge;
        if (force_mode) begin
            low_cycles = conversion_cycles(count_low[3], chop_start);
            high_cycles = conversion_cycles(count_high[3], chop_start);
        end else begin
            low_cycles = frame_cycles(3, chop_start, 1'b0);
            high_cycles = frame_cycles(3, chop_start, 1'b1);
        end
        force_controls = {force_sel == 0, force_sel == 1, force_sel == 2, 2'b10};

        // Watch the frame
        cycles = 0;
        bad_valid = 1'b0;
        bad_codes = 1'b0;
        bad_controls = 1'b0;
        while (busy === 1'b1 && cycles < FRAME_LIMIT) begin
            if (!force_mode && valid !== 1'b0)
                bad_valid = 1'b1;
            if (force_mode && valid !== last_valid)
                bad_valid = 1'b1;
            if ({code_n, code_p, code_t, code_f, ovf} !== {last_n, last_p, last_t, last_f, last_ovf})
                bad_codes = 1'b1;
            if (force_mode ? ({sel_n, sel_p, sel_t, tb_force, tb_read} !== force_controls)
                      : ((sel_n + sel_p + sel_t) != 1 || {tb_force, tb_read} !== 2'b00))
                bad_controls = 1'b1;
            if (start_while_busy && (cycles == 100 || cycles == 450 || cycles == 1000 || cycles == low_cycles - 5))
                start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles++;
        end

        if (bad_valid)
            fail("valid changed during the frame");
        if (bad_codes)
            fail("codes or ovf changed during the frame");
        if (bad_controls)
            fail("channel controls wrong during the frame");
        if (cycles < low_cycles || cycles > high_cycles)
            fail($sformatf("frame took %0d cycles, expected %0d to %0d", cycles, low_cycles, high_cycles));

        // Check the codes of the frame
        if (force_mode) begin
            check_code("code_f", code_f, 3);
            check("code_n after a force frame", code_n, last_n);
            check("code_p after a force frame", code_p, last_p);
            check("code_t after a force frame", code_t, last_t);
            check("ovf after a force frame", ovf, last_ovf);
            check("valid after a force frame", valid, last_valid);
            last_f = code_f;
        end else begin
            check_code("code_n", code_n, 0);
            check_code("code_p", code_p, 1);
            check_code("code_t", code_t, 2);
            check("code_f after a normal frame", code_f, last_f);
            check("valid at the end of the frame", valid, 1);
            for (int slot = 0; slot < 3; slot++)
                check_ovf(slot);
            last_n = code_n;
            last_p = code_p;
            last_t = code_t;
            last_ovf = ovf;
            last_valid = valid;
        end

        // Check that no second frame follows
        repeat (5) @(negedge clk);
        check("busy after the frame", busy, 0);
    endtask

    // Run a normal frame from idle
    task automatic normal_frame(input bit start_while_busy = 1'b0);
        pulse_start();
        follow_frame(1'b0, start_while_busy);
    endtask

    // Run one case of a normal frame from idle
    task automatic normal_case(input string name, input real cap, input real amps_n, input real amps_p,
                               input real amps_t, input real delay, input bit start_while_busy = 1'b0);
        begin_case(name);
        set_channel(cap, amps_n, amps_p, amps_t, 1.0e-6, delay);
        normal_frame(start_while_busy);
    endtask

    // Run a force-mode frame, with mode 1 and the added channel set 20 cycles before start
    task automatic force_frame(input int added = 3);
        real amps;
        force_sel = added;
        case (added)
            0: amps = i_n;
            1: amps = i_p;
            2: amps = i_t;
            default: amps = 0.0;
        endcase
        expect_count(3, i_force + amps);
        @(negedge clk);
        mode = 2'd1;
        read_sel = 2'(added);
        repeat (20) @(negedge clk);
        pulse_start();
        follow_frame(1'b1);
        read_sel = 2'd0;
        force_sel = 3;
    endtask

    // Return to mode 0 with start held high, refused for the hold-off and then accepted.
    // The hold-off counts from the first rising edge that sees mode 0, so a mode already 0
    // for some edges (seen) leaves that many fewer refused cycles, and one more for the edge
    // that passes before start is raised.
    task automatic return_to_normal(input int seen = 0);
        int  early, refused;
        bit  bad_idle;

        refused = seen == 0 ? HOLDOFF : HOLDOFF - 1 - seen;
        @(negedge clk);
        mode = 2'd0;
        start = 1'b1;
        early = -1;
        bad_idle = 1'b0;
        for (int cycle = 0; cycle < refused; cycle++) begin
            @(negedge clk);
            if (busy !== 1'b0 && early < 0)
                early = cycle;
            if ({sel_n, sel_p, sel_t} !== 3'b001)
                bad_idle = 1'b1;
        end
        if (early >= 0)
            fail($sformatf("start accepted %0d cycles after the mode change, within the hold-off", early + 1));
        if (bad_idle)
            fail("sel_t not held alone during the hold-off");

        // Expect start accepted at the first edge after the hold-off
        @(negedge clk);
        if (busy !== 1'b1) begin
            fail("start refused after the hold-off");
            start = 1'b0;
            repeat (10) @(negedge clk);
            while (busy === 1'b1) @(negedge clk);
            return;
        end
        follow_frame(1'b0);
    endtask

    // Change the mode, or in force mode the added channel, at a cycle of a frame and check the
    // abort. The cycle counts from the end of the first conversions, or from the start when
    // none is named. Returns the rising edges that have seen the new mode by the end.
    task automatic abort_frame(input bit force_mode, input int conversions, input int at_cycle,
                               input logic [1:0] new_mode, output int seen,
                               input int new_sel = 0);
        int wait_cycles;
        if (force_mode) begin
            @(negedge clk) mode = 2'd1;
            repeat (20) @(negedge clk);
        end
        pulse_start();
        check("busy after the start edge", busy, 1);
        wait_cycles = frame_cycles(conversions, chop_at_edge, 1'b0) + at_cycle;
        repeat (wait_cycles) @(negedge clk);
        check("busy before the mode change", busy, 1);

        // Change the mode just after a falling edge, so that the next rising edge sees it
        mode = new_mode;
        read_sel = 2'(new_sel);
        @(negedge clk);
        check("busy after the mode change", busy, 0);
        check("valid after the mode change", valid, force_mode ? last_valid : 0);
        check_kept("after the mode change");
        check("ramp_rst after the mode change", ramp_rst, new_mode == 2'd3 ? 0 : 1);

        // Check that nothing restarts and the codes stay
        repeat (ABORT_WAIT) @(negedge clk);
        check("busy after the abort", busy, 0);
        check("valid after the abort", valid, force_mode ? last_valid : 0);
        check_kept("after the abort");
        last_valid = valid;
        seen = ABORT_WAIT + 1;
        read_sel = 2'd0;
    endtask

    // Assert reset between clock edges and check the outputs at once
    task automatic reset_pulse(input bit start_after);
        #(PERIOD / 5) rst_n = 1'b0;
        #0.001 check_reset("at once after reset");
        forget_frame();
        repeat (3) begin
            @(negedge clk);
            check_reset("in reset with the clock running");
        end
        #(PERIOD / 5);
        rst_n = 1'b1;
        start = start_after;
    endtask

    initial begin
        int seen;

        // Power-on reset before any clock edge
        begin_case("power_on_reset");
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 check_reset("with reset asserted, no clock yet");
        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            check_reset("in reset with the clock running");
        end
        rst_n = 1'b1;
        repeat (20) begin
            @(negedge clk);
            check_reset("after reset");
        end

        // Start on the first edge after reset
        begin_case("start_after_reset");
        set_channel(2.8e-12, 0.87e-6, 1.33e-6, 2.17e-6, 1.0e-6, 7.0);
        @(negedge clk);
        reset_pulse(1'b1);
        @(negedge clk);
        follow_frame(1'b0);

        // Run normal frames over the current window and the capacitance range
        normal_case("normal_2p7", 2.7e-12, 2.47e-6, 1.73e-6, 0.81e-6, 7.0);
        normal_case("normal_3p0", 3.0e-12, 2.2e-6, 1.27e-6, 0.93e-6, 12.0);
        normal_case("normal_3p3", 3.3e-12, 2.5e-6, 1.9e-6, 0.82e-6, 20.0);
        normal_case("normal_2p9", 2.9e-12, 1.1e-6, 0.95e-6, 1.53e-6, 9.0);

        // Overflow one channel, all three, and at the last code
        normal_case("overflow_p", 3.3e-12, 2.03e-6, 0.7e-6, 1.23e-6, 7.0);
        normal_case("overflow_all", 3.3e-12, 0.53e-6, 0.61e-6, 0.67e-6, 7.0);
        normal_case("overflow_boundary", 3.0e-12, 0.70783e-6, 0.705053e-6, 2.43e-6, 7.0);

        // Pulse start while busy, which must be ignored
        normal_case("start_while_busy", 3.2e-12, 1.3e-6, 2.1e-6, 0.85e-6, 10.0, 1'b1);

        // Convert in force mode, then wait out the hold-off before a normal frame
        begin_case("force_3p0");
        set_channel(3.0e-12, 2.03e-6, 1.4e-6, 1.07e-6, 1.0e-6, 7.3);
        force_frame();

        begin_case("force_2p7");
        set_channel(2.7e-12, 2.03e-6, 1.4e-6, 1.07e-6, 1.0e-6, 13.0);
        force_frame();

        // Add each channel's sense current to the forced one, as the trim does
        for (int added = 0; added < 3; added++) begin
            begin_case($sformatf("force_with_channel_%0d", added));
            set_channel(3.1e-12, 1.45e-6, 1.2e-6, 1.07e-6, 0.021e-6, 8.0);
            force_frame(added);
        end

        begin_case("force_overflow");
        set_channel(3.3e-12, 2.03e-6, 1.4e-6, 1.07e-6, 0.65e-6, 7.0);
        force_frame();
        check("code_f at overflow", code_f, 255);

        begin_case("holdoff_after_force");
        set_channel(3.0e-12, 2.03e-6, 1.4e-6, 1.07e-6, 1.0e-6, 7.0);
        return_to_normal();

        // Step through both read modes, which drive the controls and run no conversion
        for (int read_mode = 2; read_mode <= 3; read_mode++) begin
            begin_case($sformatf("read_mode_%0d", read_mode));
            for (int channel = 0; channel < 4; channel++) begin
                @(negedge clk);
                mode = 2'(read_mode);
                read_sel = 2'(channel);
                start = 1'b1;
                repeat (50) @(negedge clk);
                start = 1'b0;
                check($sformatf("sel_n at read_sel %0d", channel), sel_n, channel == 0);
                check($sformatf("sel_p at read_sel %0d", channel), sel_p, channel == 1);
                check($sformatf("sel_t at read_sel %0d", channel), sel_t, channel == 2);
                check($sformatf("tb_force at read_sel %0d", channel), tb_force, read_mode == 2);
                check($sformatf("tb_read at read_sel %0d", channel), tb_read, read_mode == 3);
                check($sformatf("ramp_rst at read_sel %0d", channel), ramp_rst, read_mode == 2);
                check($sformatf("busy at read_sel %0d", channel), busy, 0);
                check($sformatf("cmp at read_sel %0d", channel), cmp, 0);
                check($sformatf("valid at read_sel %0d", channel), valid, last_valid);
                check_kept($sformatf("at read_sel %0d", channel));
            end
            read_sel = 2'd0;
        end

        begin_case("holdoff_after_read");
        set_channel(2.7e-12, 2.47e-6, 1.73e-6, 0.81e-6, 1.0e-6, 7.0);
        return_to_normal();

        // Change the mode in the middle of a frame, which aborts it
        begin_case("mode_1_in_p_ramp");
        set_channel(3.0e-12, 2.03e-6, 1.4e-6, 1.07e-6, 1.0e-6, 7.0);
        abort_frame(1'b0, 1, dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES + 4 * dut.CHOP_CYCLES + 20, 2'd1, seen);
        return_to_normal();

        begin_case("mode_2_in_n_settle");
        abort_frame(1'b0, 0, 200, 2'd2, seen);
        return_to_normal();

        begin_case("mode_3_in_t_count");
        abort_frame(1'b0, 2, dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES + 4 * dut.CHOP_CYCLES + 30, 2'd3, seen);
        return_to_normal();

        begin_case("mode_1_in_last_cycle");
        abort_frame(1'b0, 3, -1, 2'd1, seen);
        return_to_normal();

        begin_case("mode_0_in_force_ramp");
        abort_frame(1'b1, 0, dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES + 4 * dut.CHOP_CYCLES + 50, 2'd0, seen);
        return_to_normal(seen);

        // Change the added channel in the middle of a force-mode ramp, which aborts it too
        begin_case("force_channel_change_in_ramp");
        abort_frame(1'b1, 0, dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES + 4 * dut.CHOP_CYCLES + 50, 2'd1, seen, 2);
        return_to_normal();

        // Reset in the middle of a ramp after a force frame, then start a frame at once
        begin_case("force_before_reset");
        force_frame();
        return_to_normal();

        begin_case("reset_in_ramp");
        set_channel(2.9e-12, 1.1e-6, 0.95e-6, 1.53e-6, 1.0e-6, 9.0);
        pulse_start();
        repeat (frame_cycles(1, chop_at_edge, 1'b0) + dut.SETTLE_CYCLES + dut.AZ_GAP_CYCLES
                + 4 * dut.CHOP_CYCLES + 60) @(negedge clk);
        check("ramp_rst before reset", ramp_rst, 0);
        reset_pulse(1'b1);
        @(negedge clk);
        follow_frame(1'b0);

        end_case();
        case_name = "chop";
        if (chop_errors != 0)
            fail($sformatf("chop lines off the Gray sequence at %0d rising edges", chop_errors));
        if (release_errors != 0)
            fail($sformatf("%0d ramps released away from a chop period start", release_errors));
        $display("seq_tb: %0d cases done", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
