// Loop comparator
//
// The decision flips when the input passes half the hysteresis beyond zero. The crossing time is
// interpolated inside the step, and the output edge follows it by the delay, so edge times do not
// depend on the step.
module celda_comparator (
    input  logic   tick,
    input  logic   reset,
    input  real    t,
    input  real    h,
    input  real    in,
    input  logic   start_high,
    input  real    delay_s,
    input  real    hysteresis_v,
    output logic   decision,
    output real    edge_time,
    output longint edges
);
    real previous, threshold;

    always @(posedge tick) begin
        if (reset) begin
            decision <= start_high;
            edges <= 0;
            edge_time <= 0.0;
            previous <= 0.0;
        end else begin
            // the threshold ahead of the present decision
            threshold = decision ? -hysteresis_v / 2.0 : hysteresis_v / 2.0;

            if (decision ? in < threshold : in > threshold) begin
                decision <= !decision;
                edge_time <= t - h + h * (threshold - previous) / (in - previous) + delay_s;
                edges <= edges + 1;
            end
            previous <= in;
        end
    end
endmodule
