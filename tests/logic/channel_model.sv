// Analog channel model for the sequencer bench

`timescale 1ns / 1ps

module channel_model #(
    parameter real VREF = 0.6
) (
    input  logic sel_n,
    input  logic sel_p,
    input  logic sel_t,
    input  logic ramp_rst,
    input  logic az,
    input  logic tb_force,
    input  logic tb_read,

    // Currents in A, capacitance in F, comparator delay in ns
    input  real  i_n,
    input  real  i_p,
    input  real  i_t,
    input  real  i_force,
    input  real  c_ramp,
    input  real  t_cmp,

    output logic cmp
);

    real     volts = 0.0;
    real     amps = 0.0;
    realtime t_mark = 0.0;
    realtime t_cross = 0.0;
    logic    held = 1'b1;
    logic    crossed = 1'b0;
    logic    tripped = 1'b0;
    event    changed;

    // Pick the current into the ramp
    function automatic real ramp_current();
        // Ramp tied to the pin at 0.3 V in mode 3
        if (tb_read)
            return 0.0;

        // Add the tester's current in force mode. In mode 2 the ramp stays held, so the
        // pin at VDD needs no case of its own.
        return (tb_force ? i_force : 0.0)
               + (sel_n ? i_n : 0.0) + (sel_p ? i_p : 0.0) + (sel_t ? i_t : 0.0);
    endfunction

    // Integrate up to now with the old current and reset state, then take the new ones
    always @(sel_n, sel_p, sel_t, ramp_rst, tb_force, tb_read, i_n, i_p, i_t, i_force, c_ramp) begin
        if (!held && !crossed && c_ramp > 0.0)
            volts = volts + amps * ($realtime - t_mark) * 1.0e-9 / c_ramp;
        t_mark = $realtime;
        amps = ramp_current();
        held = ramp_rst !== 1'b0;

        if (held) begin
            volts   = 0.0;
            crossed = 1'b0;
            tripped = 1'b0;
        end
        -> changed;
    end

    // Wait for the crossing and the comparator delay, restarting on every change
    initial forever begin
        fork
            begin
                if (!held && !crossed && amps > 0.0 && c_ramp > 0.0) begin
                    #((VREF - volts > 0.0 ? VREF - volts : 0.0) * c_ramp / amps * 1.0e9);
                    volts   = VREF;
                    crossed = 1'b1;
                    t_cross = $realtime;
                end
                if (crossed && !tripped) begin
                    #(t_cross + t_cmp - $realtime > 0.0 ? t_cross + t_cmp - $realtime : 0.0);
                    tripped = 1'b1;
                end
                @(changed);
            end
            @(changed);
        join_any
        disable fork;
    end

    // Output NOR with az, as in the comparator
    assign cmp = tripped && !ramp_rst && !az;

endmodule
