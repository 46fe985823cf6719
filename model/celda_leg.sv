// Gate driver and bridge leg
//
// A command edge turns the conducting switch off after the driver delay and the other switch on
// after the dead time. In the dead time the inductor current carries the output to a rail, where
// the Schottky clamps hold it 0.7 V beyond. Each step reports the fraction of the step spent in
// each state, so edges fall at their exact times whatever the step. A disabled driver holds its
// leg low and drops every command, and on enable the leg follows the present command.
module celda_leg (
    input  logic   tick,
    input  logic   reset,
    input  real    t,
    input  real    h,
    input  logic   start_high,
    input  logic   enable,
    input  logic   command,
    input  real    command_time,
    input  longint commands,
    input  real    driver_delay_s,
    input  real    dead_time_s,
    input  real    ron_p_ohm,
    input  real    ron_n_ohm,
    input  real    pvdd,
    input  real    inductor,
    output real    out,
    output real    supply_current,
    output longint edges
);
    localparam int LOW = 0, HIGH = 1, DEAD = 2;
    localparam int DEPTH = 8;

    // Schottky clamp beyond each rail (design value)
    localparam real CLAMP = 0.7;

    int state;
    longint seen;
    real queue_time [DEPTH];
    int queue_state [DEPTH];
    int count;
    real fraction [3];
    real now, stop;
    int on_state;
    logic enabled;

    // output averaged over the step
    assign out = fraction[HIGH] * (pvdd - inductor * ron_p_ohm)
               - fraction[LOW] * inductor * ron_n_ohm
               + fraction[DEAD] * (inductor > 0.0 ? -CLAMP : pvdd + CLAMP);

    // current drawn from PVDD, negative when the inductor returns it
    assign supply_current = fraction[HIGH] * inductor
                          + (inductor < 0.0 ? fraction[DEAD] * inductor : 0.0);

    always @(posedge tick) begin
        if (reset) begin
            state = start_high ? HIGH : LOW;
            on_state = state;
            seen = commands;
            count = 0;
            edges = 0;
            fraction[LOW] = start_high ? 0.0 : 1.0;
            fraction[HIGH] = start_high ? 1.0 : 0.0;
            fraction[DEAD] = 0.0;
            enabled = 1'b1;
        end else if (!enable) begin
            // hold the leg low
            state = LOW;
            on_state = LOW;
            seen = commands;
            count = 0;
            fraction[LOW] = 1.0;
            fraction[HIGH] = 0.0;
            fraction[DEAD] = 0.0;
            enabled = 1'b0;
        end else begin
            // follow the present command on release
            if (!enabled) begin
                enabled = 1'b1;
                if (command) begin
                    queue_time[0] = t + driver_delay_s;
                    queue_state[0] = DEAD;
                    queue_time[1] = t + driver_delay_s + dead_time_s;
                    queue_state[1] = HIGH;
                    count = 2;
                end
            end

            // schedule a new command: off after the driver delay, on after the dead time
            if (commands != seen) begin
                seen = commands;
                // a switch that has not turned on yet never does
                while (count > 0 && queue_time[count - 1] >= command_time + driver_delay_s)
                    count = count - 1;
                if (count + 2 > DEPTH) $fatal(1, "celda_leg: command queue overflow at t = %g", t);
                queue_time[count] = command_time + driver_delay_s;
                queue_state[count] = DEAD;
                queue_time[count + 1] = command_time + driver_delay_s + dead_time_s;
                queue_state[count + 1] = command ? HIGH : LOW;
                count = count + 2;
            end

            // walk the states through the step
            fraction[LOW] = 0.0;
            fraction[HIGH] = 0.0;
            fraction[DEAD] = 0.0;
            now = t;
            stop = t + h;
            while (count > 0 && queue_time[0] < stop) begin
                if (queue_time[0] > now) begin
                    fraction[state] = fraction[state] + (queue_time[0] - now) / h;
                    now = queue_time[0];
                end
                state = queue_state[0];
                if (state != DEAD && state != on_state) begin
                    on_state = state;
                    edges = edges + 1;
                end
                for (int i = 1; i < count; i++) begin
                    queue_time[i - 1] = queue_time[i];
                    queue_state[i - 1] = queue_state[i];
                end
                count = count - 1;
            end
            fraction[state] = fraction[state] + (stop - now) / h;
        end
    end
endmodule
