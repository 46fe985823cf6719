// Output filter and receiver
module celda_filter (
    input  logic tick,
    input  logic reset,
    input  real  h,
    input  real  outa,
    input  real  outb,
    input  real  start_common,
    input  real  start_load,
    output real  inductor_a,
    output real  inductor_b,
    output real  load
);
    localparam real L = 45e-6;
    localparam real R_L = 0.566;
    localparam real C = 351.7e-9;
    localparam real R_RECEIVER = 16.0;

    real load_p, load_n, next_a, next_b;

    assign load = load_p - load_n;

    // inductors first, then the capacitors with the new currents
    always @(negedge tick) begin
        if (reset) begin
            // Start at the receiver's current, so the filter's common mode does not ring.
            inductor_a <= start_load / R_RECEIVER;
            inductor_b <= -start_load / R_RECEIVER;
            load_p <= start_common + start_load / 2.0;
            load_n <= start_common - start_load / 2.0;
        end else begin
            next_a = inductor_a + h * (outa - inductor_a * R_L - load_p) / L;
            next_b = inductor_b + h * (outb - inductor_b * R_L - load_n) / L;
            load_p <= load_p + h * (next_a - load / R_RECEIVER) / C;
            load_n <= load_n + h * (next_b + load / R_RECEIVER) / C;
            inductor_a <= next_a;
            inductor_b <= next_b;
        end
    end
endmodule
