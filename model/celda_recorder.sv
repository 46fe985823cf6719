// Record of carrier-period averages
//
// Every row averages one whole 2.5 us carrier period (an exact boxcar), so the carrier and its
// harmonics cannot alias into the audio band of the record.
module celda_recorder (
    input  logic   tick,
    input  logic   reset,
    input  real    t,
    input  real    h,
    input  int     fd,
    input  real    load,
    input  real    pvdd,
    input  real    battery,
    input  real    battery_current,
    input  real    y1,
    input  longint edges
);
    localparam real CARRIER_S = 2.5e-6;
    localparam real R_RECEIVER = 16.0;

    longint steps, step, edges_start;
    real load_sum, pvdd_sum, battery_sum, power_sum, swing;

    always @(negedge tick) begin
        if (reset) begin
            steps = longint'(CARRIER_S / h);
            if (steps * h - CARRIER_S > 1e-6 * h || CARRIER_S - steps * h > 1e-6 * h)
                $fatal(1, "celda_recorder: step %g s does not divide the carrier period", h);
            step = 0;
            edges_start = 0;
            load_sum = 0.0;
            pvdd_sum = 0.0;
            battery_sum = 0.0;
            power_sum = 0.0;
            swing = 0.0;
            $fwrite(fd, "time load pvdd battery_w load_w edges int1_swing\n");
        end else begin
            // sum this step
            load_sum += load;
            pvdd_sum += pvdd;
            battery_sum += battery * battery_current;
            power_sum += load * load / R_RECEIVER;
            if (y1 > swing) swing = y1;
            if (-y1 > swing) swing = -y1;
            step++;

            // write the period at its centre
            if (step == steps) begin
                $fwrite(fd, "%.9e %.9e %.9e %.9e %.9e %0d %.6e\n", t + h - CARRIER_S / 2.0,
                        load_sum / steps, pvdd_sum / steps, battery_sum / steps,
                        power_sum / steps, edges - edges_start, swing);
                step = 0;
                edges_start = edges;
                load_sum = 0.0;
                pvdd_sum = 0.0;
                battery_sum = 0.0;
                power_sum = 0.0;
                swing = 0.0;
            end
        end
    end
endmodule
