// First integrator
//
// Differential quantities throughout: y = y1p - y1n, vg = vgp - vgn, u is the differential voltage
// across the two integrating capacitors. The OTA is a single pole, y' = w_pole (gain vg - y), and
// the virtual grounds follow from the capacitors, vg = -(y + u). The fast mode is integrated
// exactly over a step with u held; u then takes the resistor currents by forward Euler.
module celda_int1 (
    input  logic tick,
    input  logic reset,
    input  logic hold,
    input  real  h,
    input  real  stream,
    input  real  bridge,
    input  real  in_hz,
    input  real  fb_hz,
    input  real  gain,
    input  real  gbw_hz,
    output real  y,
    output real  vg
);
    localparam real PI = 3.14159265358979323846;

    // The stream's 200 ohm source adds to R_in. R_in is the design value, since the
    // parameter file gives only the time constant.
    localparam real R_IN = 45.83e3;
    localparam real R_STREAM = 200.0;

    // Each OTA output swings about 1 V from VIO before its output stage saturates (design value).
    localparam real SWING = 2.0;

    real w_in, w_fb, w_pole, decay;
    real u, y_target, y_next, vg_next;

    assign w_in = 2.0 * PI * in_hz * R_IN / (R_IN + R_STREAM);
    assign w_fb = 2.0 * PI * fb_hz;
    assign w_pole = 2.0 * PI * gbw_hz / gain;
    assign decay = $exp(-w_pole * (gain + 1.0) * h);

    always @(negedge tick) begin
        if (reset || hold) begin
            u <= 0.0;
            y <= 0.0;
            vg <= 0.0;
        end else begin
            // OTA output relaxes toward its target
            y_target = -gain * u / (gain + 1.0);
            y_next = y_target + (y - y_target) * decay;
            if (y_next > SWING) y_next = SWING;
            if (y_next < -SWING) y_next = -SWING;
            vg_next = -(y_next + u);

            // stream and bridge currents charge the capacitors
            u <= u + h * (w_in * (stream + vg_next) + w_fb * (vg_next - bridge));
            y <= y_next;
            vg <= vg_next;
        end
    end
endmodule
