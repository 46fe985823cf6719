// Bias generator start-up
//
// The bias current ramps from zero to its level over the start time after the enable rises,
// and the power-down switches drop it at once when the enable falls.
module celda_bias (
    input  logic tick,
    input  logic reset,
    input  real  t,
    input  real  h,
    input  logic enable,
    input  real  start_s,
    output real  level,
    output logic ready
);
    real enabled_at;
    logic enabled;

    always @(posedge tick) begin
        if (reset || !enable) begin
            enabled = 1'b0;
            level <= 0.0;
            ready <= 1'b0;
        end else begin
            if (!enabled) begin
                enabled = 1'b1;
                enabled_at = t;
            end
            level <= t + h >= enabled_at + start_s ? 1.0 : (t + h - enabled_at) / start_s;
            ready <= t + h >= enabled_at + start_s;
        end
    end
endmodule
