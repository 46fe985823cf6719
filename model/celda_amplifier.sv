// CELDA amplifier
module celda_amplifier (
    input  logic   tick,
    input  logic   reset,
    input  real    t,
    input  real    h,
    input  real    stream,
    input  real    pvdd,
    input  real    inductor_a,
    input  real    inductor_b,
    input  real    ota1_gain,
    input  real    ota2_gain,
    input  real    ota3_gain,
    input  real    ota1_gbw_hz,
    input  real    ota2_gbw_hz,
    input  real    ota3_gbw_hz,
    input  real    int1_in_hz,
    input  real    int1_fb_hz,
    input  real    int2_hz,
    input  real    int3_hz,
    input  real    int2_zero_hz,
    input  real    int3_zero_hz,
    input  real    comparator_delay_s,
    input  real    comparator_hysteresis_v,
    input  real    driver_delay_s,
    input  real    dead_time_s,
    input  real    ron_p_ohm,
    input  real    ron_n_ohm,
    input  logic   start_high,
    input  logic   enable,
    output real    outa,
    output real    outb,
    output real    supply_current,
    output real    y1,
    output real    vg1,
    output longint edges
);
    real y2, y3, y3_crossed, supply_a, supply_b, edge_time;
    logic decision;
    longint decisions, edges_b;

    // loop filter, held at its start state while the drivers are disabled
    celda_int1 int1 (
        .tick, .reset, .hold(!enable), .h, .stream, .bridge(outa - outb),
        .in_hz(int1_in_hz), .fb_hz(int1_fb_hz), .gain(ota1_gain), .gbw_hz(ota1_gbw_hz),
        .y(y1), .vg(vg1));
    celda_int_zero int2 (
        .tick, .reset, .hold(!enable), .h, .x(y1),
        .int_hz(int2_hz), .zero_hz(int2_zero_hz), .gain(ota2_gain), .gbw_hz(ota2_gbw_hz), .y(y2));
    celda_int_zero int3 (
        .tick, .reset, .hold(!enable), .h, .x(y2),
        .int_hz(int3_hz), .zero_hz(int3_zero_hz), .gain(ota3_gain), .gbw_hz(ota3_gbw_hz), .y(y3));

    // comparator, inputs crossed
    // Three inverting integrators leave the loop inverted, so y3n drives the positive input.
    assign y3_crossed = -y3;
    celda_comparator comparator (
        .tick, .reset, .t, .h, .in(y3_crossed), .start_high,
        .delay_s(comparator_delay_s), .hysteresis_v(comparator_hysteresis_v),
        .decision, .edge_time, .edges(decisions));

    // gate drivers and bridge
    celda_leg leg_a (
        .tick, .reset, .t, .h, .start_high, .enable,
        .command(decision), .command_time(edge_time), .commands(decisions),
        .driver_delay_s, .dead_time_s, .ron_p_ohm, .ron_n_ohm,
        .pvdd, .inductor(inductor_a), .out(outa), .supply_current(supply_a), .edges);
    celda_leg leg_b (
        .tick, .reset, .t, .h, .start_high(!start_high), .enable,
        .command(!decision), .command_time(edge_time), .commands(decisions),
        .driver_delay_s, .dead_time_s, .ron_p_ohm, .ron_n_ohm,
        .pvdd, .inductor(inductor_b), .out(outb), .supply_current(supply_b), .edges(edges_b));

    assign supply_current = supply_a + supply_b;
endmodule
