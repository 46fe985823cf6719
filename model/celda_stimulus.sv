// PWM stream and battery
//
// The stream is sampled uniformly: each 2.5 us carrier period holds one pulse centred in the period,
// at the duty of the tone sampled at the period centre. Each 0.5 ns ramp of the bench's source is
// replaced by a step at its middle, which carries the same charge.
module celda_stimulus (
    input  logic tick,
    input  real  t,
    input  real  h,
    input  real  vio,
    input  real  vdd,
    input  real  duty,
    input  real  tone_hz,
    input  real  depth,
    input  real  ripple_v,
    input  real  ripple_hz,
    output real  stream,
    output real  battery
);
    localparam real PI = 3.14159265358979323846;
    localparam real CARRIER_S = 2.5e-6;
    localparam real EDGE_S = 0.5e-9;

    real period_start, centre, width, high_s, rise, fall;
    real stream_duty;
    longint period;

    always @(posedge tick) begin
        // duty of this carrier period
        period = longint'($floor(t / CARRIER_S + 1e-6));
        period_start = period * CARRIER_S;
        centre = period_start + CARRIER_S / 2.0;
        if (tone_hz > 0.0)
            stream_duty = 0.5 + depth / 2.0 * $sin(2.0 * PI * tone_hz * centre);
        else
            stream_duty = duty;

        // time INP spends high inside the step
        width = stream_duty * CARRIER_S;
        rise = centre - width / 2.0 + EDGE_S / 2.0;
        fall = centre + width / 2.0 + EDGE_S / 2.0;
        high_s = (t + h < fall ? t + h : fall) - (t > rise ? t : rise);
        if (high_s < 0.0) high_s = 0.0;

        // INP - INN averaged over the step
        stream <= vio * (2.0 * high_s / h - 1.0);

        // battery at the middle of the step
        battery <= vdd + ripple_v * $sin(2.0 * PI * ripple_hz * (t + h / 2.0));
    end
endmodule
