// Integrator with series-RC zero
//
// Int2 and int3: input resistor R into the virtual ground, C in series with R_z back to the output.
// Differential quantities: x is the input, y the output, vg = vgp - vgn, u the differential voltage
// across the two capacitors. With k = R_z/R = w_int/w_zero the network gives
// y = -vg - u - k (x + vg), and the OTA is a single pole, y' = w_pole (gain vg - y).
module celda_int_zero (
    input  logic tick,
    input  logic reset,
    input  logic hold,
    input  real  h,
    input  real  x,
    input  real  int_hz,
    input  real  zero_hz,
    input  real  gain,
    input  real  gbw_hz,
    output real  y
);
    localparam real PI = 3.14159265358979323846;

    // The diode-connected NMOS across each network conducts beyond about 0.8 V, so the
    // differential output is held within 1.6 V (design value; no testbench gives the clamp).
    localparam real CLAMP = 1.6;

    real w_int, w_zero, w_pole, k, decay;
    real u, vg, y_target, y_next;

    assign w_int = 2.0 * PI * int_hz;
    assign w_zero = 2.0 * PI * zero_hz;
    assign w_pole = 2.0 * PI * gbw_hz / gain;
    assign k = w_int / w_zero;
    assign decay = $exp(-w_pole * (1.0 + gain / (1.0 + k)) * h);

    always @(negedge tick) begin
        if (reset || hold) begin
            u <= 0.0;
            y <= 0.0;
        end else begin
            // OTA output relaxes toward its target
            y_target = -gain * (u + k * x) / (1.0 + k + gain);
            y_next = y_target + (y - y_target) * decay;

            if (y_next > CLAMP || y_next < -CLAMP) begin
                // clamped: the diodes take the input current and the capacitors charge through R_z
                y_next = y_next > 0.0 ? CLAMP : -CLAMP;
                u <= u - h * w_zero * (y_next + u);
            end else begin
                // free: the input current charges the capacitors
                vg = -(y_next + u + k * x) / (1.0 + k);
                u <= u + h * w_int * (x + vg);
            end
            y <= y_next;
        end
    end
endmodule
