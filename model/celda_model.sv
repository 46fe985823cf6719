// CELDA model testbench
//
// Each step of h runs in two phases. On the rising tick the events are decided (comparator
// crossings, switch states and the stream over the step ahead); on the falling tick every
// continuous state is integrated over the step with those held.
module celda_model;
    real setting [string];
    string settings_path, record_path, line, name;
    real value;
    int fd, record, fields;

    logic tick = 1'b0;
    logic reset = 1'b1;
    logic start_high;
    real t = 0.0;
    real h, stop_s;
    longint step, steps;

    real vdd, vio, duty, tone_hz, depth, ripple_v, ripple_hz;
    real ota1_gain, ota2_gain, ota3_gain, ota1_gbw_hz, ota2_gbw_hz, ota3_gbw_hz;
    real int1_in_hz, int1_fb_hz, int2_hz, int3_hz, int2_zero_hz, int3_zero_hz;
    real comparator_delay_s, comparator_hysteresis_v, driver_delay_s, dead_time_s;
    real ron_p_ohm, ron_n_ohm;
    real start_load;

    real stream, battery, pvdd, battery_current, supply_current;
    real outa, outb, inductor_a, inductor_b, load, y1, vg1;
    longint edges;

    // look up one setting
    function automatic real get(input string key);
        if (!setting.exists(key)) $fatal(1, "celda_model: setting '%s' is missing", key);
        return setting[key];
    endfunction

    celda_stimulus stimulus (
        .tick, .t, .h, .vio, .vdd, .duty, .tone_hz, .depth, .ripple_v, .ripple_hz,
        .stream, .battery);

    celda_battery supply (
        .tick, .reset, .h, .battery, .load_current(supply_current), .pvdd, .battery_current);

    celda_amplifier amplifier (
        .tick, .reset, .t, .h, .stream, .pvdd, .inductor_a, .inductor_b,
        .ota1_gain, .ota2_gain, .ota3_gain, .ota1_gbw_hz, .ota2_gbw_hz, .ota3_gbw_hz,
        .int1_in_hz, .int1_fb_hz, .int2_hz, .int3_hz, .int2_zero_hz, .int3_zero_hz,
        .comparator_delay_s, .comparator_hysteresis_v, .driver_delay_s, .dead_time_s,
        .ron_p_ohm, .ron_n_ohm, .start_high, .enable(1'b1),
        .outa, .outb, .supply_current, .y1, .vg1, .edges);

    celda_filter filter (
        .tick, .reset, .h, .outa, .outb, .start_common(vdd / 2.0), .start_load,
        .inductor_a, .inductor_b, .load);

    celda_recorder recorder (
        .tick, .reset, .t, .h, .fd(record), .load, .pvdd, .battery, .battery_current, .y1, .edges);

    initial begin
        // read the settings
        if (!$value$plusargs("settings=%s", settings_path)) $fatal(1, "celda_model: no +settings=");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "celda_model: no +record=");
        fd = $fopen(settings_path, "r");
        if (fd == 0) $fatal(1, "celda_model: cannot read '%s'", settings_path);
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields == 2) setting[name] = value;
            else if (fields == 1) $fatal(1, "celda_model: setting '%s' has no number", name);
        end
        $fclose(fd);

        h = get("step_s");
        stop_s = get("stop_s");
        vdd = get("vdd");
        vio = get("vio");
        duty = get("duty");
        tone_hz = get("tone_hz");
        depth = get("depth");
        ripple_v = get("ripple_v");
        ripple_hz = get("ripple_hz");
        ota1_gain = get("ota1_gain");
        ota2_gain = get("ota2_gain");
        ota3_gain = get("ota3_gain");
        ota1_gbw_hz = get("ota1_gbw_hz");
        ota2_gbw_hz = get("ota2_gbw_hz");
        ota3_gbw_hz = get("ota3_gbw_hz");
        int1_in_hz = get("int1_in_hz");
        int1_fb_hz = get("int1_fb_hz");
        int2_hz = get("int2_hz");
        int3_hz = get("int3_hz");
        int2_zero_hz = get("int2_zero_hz");
        int3_zero_hz = get("int3_zero_hz");
        comparator_delay_s = get("comparator_delay_s");
        comparator_hysteresis_v = get("comparator_hysteresis_v");
        driver_delay_s = get("driver_delay_s");
        dead_time_s = get("dead_time_s");
        ron_p_ohm = get("ron_p_ohm");
        ron_n_ohm = get("ron_n_ohm");
        if (2.0 * h > comparator_delay_s + driver_delay_s)
            $fatal(1, "celda_model: step %g s is too long for the comparator and driver delays", h);

        // start the filter at the receiver's working point
        // The receiver carries G VIO (2 duty - 1) through the filter's divider, G = R_fb / R_in.
        start_load = (tone_hz > 0.0 ? 0.0 : (int1_in_hz / int1_fb_hz) * vio * (2.0 * duty - 1.0))
                     * 16.0 / (16.0 + 2.0 * 0.566);
        start_high = start_load >= 0.0;

        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "celda_model: cannot write '%s'", record_path);

        // one step to load the start states
        #1 tick = 1'b1;
        #1 tick = 1'b0;
        #1 reset = 1'b0;

        // run the steps
        steps = longint'(stop_s / h);
        for (step = 0; step < steps; step++) begin
            #1 t = step * h;
            tick = 1'b1;
            #1 tick = 1'b0;
        end
        #1 $fclose(record);
        $display("celda_model: %0d steps of %g s", steps, h);
        $finish;
    end
endmodule
