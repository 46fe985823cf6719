// Sequencer testbench on the model
module celda_seq_tb;
    // The stated counts are checked, not read from the design.
    localparam int SETTLE_PERIODS = 64;
    localparam int STOP_PERIODS = 4;
    localparam real PERIOD_NS = 1.0e9 / 12.288e6;
    localparam real STEP_S = 1e-9;
    localparam real SLACK_NS = 1.0;

    real setting [string];
    string settings_path, line, name;
    real value;
    int fd, fields, failures, seed;

    // model state
    logic tick = 1'b0;
    logic reset = 1'b1;
    real t = 0.0;
    real h = STEP_S;
    real vdd, vio, duty;
    real ota1_gain, ota2_gain, ota3_gain, ota1_gbw_hz, ota2_gbw_hz, ota3_gbw_hz;
    real int1_in_hz, int1_fb_hz, int2_hz, int3_hz, int2_zero_hz, int3_zero_hz;
    real comparator_delay_s, comparator_hysteresis_v, driver_delay_s, dead_time_s;
    real ron_p_ohm, ron_n_ohm, bias_start_s;
    real stream, battery, pvdd, battery_current, supply_current;
    real outa, outb, inductor_a, inductor_b, load, y1, vg1, bias_level;
    logic bias_ready;
    longint edges;

    // sequencer pins
    logic clk = 1'b0;
    logic en = 1'b0;
    logic rst_n = 1'b0;
    logic bias_en, drive_en;

    // edge history
    realtime bias_rose, bias_fell, drive_rose, drive_fell;
    longint en_edges = 0;
    longint reset_edges = 0;
    int drive_rises = 0;
    int bias_rises = 0;

    // look up one setting
    function automatic real get(input string key);
        if (!setting.exists(key)) $fatal(1, "celda_seq_tb: setting '%s' is missing", key);
        return setting[key];
    endfunction

    // count and report a failed check
    task automatic fail(input string what);
        failures++;
        if (failures <= 100)
            $display("FAIL at %.3f us: %s", $realtime / 1e3, what);
        else if (failures == 101)
            $display("further failures are counted, not printed");
    endtask

    // both legs low, each output at its NMOS drop
    function automatic logic legs_low;
        return outa + inductor_a * ron_n_ohm < 1e-6 && outa + inductor_a * ron_n_ohm > -1e-6
            && outb + inductor_b * ron_n_ohm < 1e-6 && outb + inductor_b * ron_n_ohm > -1e-6;
    endfunction

    celda_seq dut (.en, .clk, .rst_n, .bias_en, .drive_en);

    celda_bias bias (
        .tick, .reset, .t, .h, .enable(bias_en), .start_s(bias_start_s), .level(bias_level), .ready(bias_ready));

    celda_stimulus stimulus (
        .tick, .t, .h, .vio, .vdd, .duty, .tone_hz(0.0), .depth(0.0), .ripple_v(0.0), .ripple_hz(1e3),
        .stream, .battery);

    celda_battery supply (
        .tick, .reset, .h, .battery, .load_current(supply_current), .pvdd, .battery_current);

    celda_amplifier amplifier (
        .tick, .reset, .t, .h, .stream, .pvdd, .inductor_a, .inductor_b,
        .ota1_gain, .ota2_gain, .ota3_gain, .ota1_gbw_hz, .ota2_gbw_hz, .ota3_gbw_hz,
        .int1_in_hz, .int1_fb_hz, .int2_hz, .int3_hz, .int2_zero_hz, .int3_zero_hz,
        .comparator_delay_s, .comparator_hysteresis_v, .driver_delay_s, .dead_time_s,
        .ron_p_ohm, .ron_n_ohm, .start_high(1'b1), .enable(drive_en),
        .outa, .outb, .supply_current, .y1, .vg1, .edges);

    celda_filter filter (
        .tick, .reset, .h, .outa, .outb, .start_common(0.0), .start_load(0.0),
        .inductor_a, .inductor_b, .load);

    // 12.288 MHz clock
    always #(PERIOD_NS / 2.0) clk = !clk;

    // model steps of 1 ns, events on the rising tick, integration on the falling one
    always begin
        #0.5;
        t = $realtime * 1e-9;
        tick = 1'b1;
        #0.5;
        tick = 1'b0;
    end

    // record the edges
    always @(posedge en) begin
        en_edges++;
        fork check_steady(en_edges, reset_edges, 1'b1); join_none
    end
    always @(negedge en) begin
        en_edges++;
        fork check_steady(en_edges, reset_edges, 1'b0); join_none
    end
    always @(posedge bias_en) begin
        bias_rose = $realtime;
        bias_rises++;
    end
    always @(negedge bias_en) bias_fell = $realtime;
    always @(posedge drive_en) begin
        drive_rose = $realtime;
        drive_rises++;
    end
    always @(negedge drive_en) drive_fell = $realtime;
    always @(posedge rst_n or negedge rst_n) begin
        reset_edges++;
        fork check_steady(en_edges, reset_edges, en); join_none
    end

    // check every release
    always @(posedge drive_en) begin
        if (!bias_ready)
            fail($sformatf("drivers released with the model's bias at %.2f of its level", bias_level));
        if (!bias_en)
            fail("drivers released with bias_en low");
        if ($realtime - bias_rose < SETTLE_PERIODS * PERIOD_NS - SLACK_NS)
            fail($sformatf("drivers released %.2f periods after bias_en, not %0d",
                 ($realtime - bias_rose) / PERIOD_NS, SETTLE_PERIODS));
    end

    // check every bias power-down
    always @(negedge bias_en) begin
        if (rst_n) begin
            if (drive_en)
                fail("bias_en fell with the drivers enabled");
            else if ($realtime - drive_fell < STOP_PERIODS * PERIOD_NS - SLACK_NS)
                fail($sformatf("bias_en fell %.2f periods after drive_en, not %0d",
                     ($realtime - drive_fell) / PERIOD_NS, STOP_PERIODS));
            if (!legs_low())
                fail($sformatf("bias_en fell with the bridge switching (%.3f V and %.3f V)", outa, outb));
        end
    end

    // check the mute in the model
    always @(posedge tick) begin
        if (!reset && !drive_en && $realtime - drive_fell > 2.0) begin
            if (!legs_low())
                fail($sformatf("bridge switching (%.3f V and %.3f V) while muted", outa, outb));
            if (y1 != 0.0)
                fail($sformatf("int1 at %.3f V while muted", y1));
        end
    end

    // check both outputs at once on reset, with no clock edge needed
    always @(negedge rst_n) begin
        #0.01;
        if (bias_en !== 1'b0 || drive_en !== 1'b0)
            fail($sformatf("outputs %b%b just after RST_N fell", bias_en, drive_en));
    end

    // A steady EN must reach its state within the synchroniser's three periods and the count.
    task automatic check_steady(input longint en_mark, input longint reset_mark, input logic level);
        #((level ? SETTLE_PERIODS + 3 : STOP_PERIODS + 3) * PERIOD_NS + SLACK_NS);
        if (en_edges == en_mark && reset_edges == reset_mark && rst_n) begin
            if (level && !(bias_en && drive_en))
                fail($sformatf("EN high for %0d periods, outputs %b%b", SETTLE_PERIODS + 3, bias_en, drive_en));
            if (!level && (bias_en || drive_en))
                fail($sformatf("EN low for %0d periods, outputs %b%b", STOP_PERIODS + 3, bias_en, drive_en));
        end
    endtask
    // drive EN a given time after the next clock edge
    task automatic en_after_edge(input logic level, input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        en = level;
    endtask

    // check a full power-up from a steady low EN
    task automatic power_up(input real phase_ns);
        int rises;
        realtime rose;
        rises = drive_rises;
        en_after_edge(1'b1, phase_ns);
        rose = $realtime;
        #((SETTLE_PERIODS + 4) * PERIOD_NS);
        if (bias_rose <= rose || bias_rose - rose > 3.0 * PERIOD_NS + SLACK_NS || bias_rose - rose < 2.0 * PERIOD_NS)
            fail($sformatf("bias_en rose %.2f periods after EN, not 2 to 3", (bias_rose - rose) / PERIOD_NS));
        if (drive_rises != rises + 1)
            fail($sformatf("%0d releases after EN rose, not one", drive_rises - rises));
        else if (drive_rose - bias_rose > SETTLE_PERIODS * PERIOD_NS + SLACK_NS)
            fail($sformatf("drivers released %.2f periods after bias_en, not %0d",
                 (drive_rose - bias_rose) / PERIOD_NS, SETTLE_PERIODS));
        $display("power-up: bias_en %.2f periods after EN, release %.3f us after EN, bias settled %.3f us before it",
                 (bias_rose - rose) / PERIOD_NS, (drive_rose - rose) / 1e3,
                 (drive_rose - bias_rose) / 1e3 - bias_start_s * 1e6);
    endtask

    // check that the loop switches after a release
    task automatic loop_runs;
        longint start_edges;
        start_edges = edges;
        #20us;
        if (edges - start_edges < 8)
            fail($sformatf("%0d bridge edges in the 20 us after release", edges - start_edges));
    endtask

    // check a full power-down from a steady high EN
    task automatic power_down(input real phase_ns);
        realtime fell;
        en_after_edge(1'b0, phase_ns);
        fell = $realtime;
        #((STOP_PERIODS + 4) * PERIOD_NS);
        if (drive_fell <= fell || drive_fell - fell > 3.0 * PERIOD_NS + SLACK_NS || drive_fell - fell < 2.0 * PERIOD_NS)
            fail($sformatf("drive_en fell %.2f periods after EN, not 2 to 3", (drive_fell - fell) / PERIOD_NS));
        if (bias_fell <= drive_fell || bias_fell - drive_fell > STOP_PERIODS * PERIOD_NS + SLACK_NS)
            fail($sformatf("bias_en fell %.2f periods after drive_en, not %0d",
                 (bias_fell - drive_fell) / PERIOD_NS, STOP_PERIODS));
        $display("power-down: drive_en %.2f periods after EN, bias_en %.2f periods after drive_en",
                 (drive_fell - fell) / PERIOD_NS, (bias_fell - drive_fell) / PERIOD_NS);
    endtask

    initial begin
        // read the settings
        if (!$value$plusargs("settings=%s", settings_path)) $fatal(1, "celda_seq_tb: no +settings=");
        fd = $fopen(settings_path, "r");
        if (fd == 0) $fatal(1, "celda_seq_tb: cannot read '%s'", settings_path);
        while ($fgets(line, fd)) begin
            fields = $sscanf(line, "%s %f", name, value);
            if (fields == 2) setting[name] = value;
            else if (fields == 1) $fatal(1, "celda_seq_tb: setting '%s' has no number", name);
        end
        $fclose(fd);
        vdd = get("vdd");
        vio = get("vio");
        duty = 0.5;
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
        bias_start_s = get("bias_start_s");
        seed = int'(get("seed"));
        $display("celda_seq_tb: bias start %.3f us, release count %0d periods", bias_start_s * 1e6, SETTLE_PERIODS);

        // load the model's start states, then release reset
        #1.2 reset = 1'b0;
        #(3.3 * PERIOD_NS) rst_n = 1'b1;
        #(5.0 * PERIOD_NS);

        // power up and down at several clock phases
        $display("test: power-up and power-down");
        power_up(0.3);
        loop_runs();
        power_down(40.0);
        #(10 * PERIOD_NS);
        power_up(80.9);
        loop_runs();
        power_down(79.9);
        #(10 * PERIOD_NS);

        // EN low for a few periods while the bias settles
        $display("test: EN pulses during the sequence");
        en_after_edge(1'b1, 12.0);
        #(30 * PERIOD_NS);
        en = 1'b0;
        #(2.5 * PERIOD_NS);
        en = 1'b1;
        #((SETTLE_PERIODS + 10) * PERIOD_NS);
        if (!drive_en)
            fail("no release after an EN pulse during settling");
        loop_runs();

        // EN back high while the bias powers down
        en_after_edge(1'b0, 5.0);
        #(3.5 * PERIOD_NS);
        en = 1'b1;
        #(1.2 * PERIOD_NS);
        en = 1'b0;
        #((STOP_PERIODS + 10) * PERIOD_NS);
        if (bias_en || drive_en)
            fail("outputs not muted and powered down after an EN pulse during power-down");

        // EN glitches shorter than a period
        for (int i = 0; i < 8; i++) begin
            en_after_edge(1'b1, 10.0 * i);
            #(0.2 * PERIOD_NS + 3.0 * i);
            en = 1'b0;
            #(10 * PERIOD_NS);
        end
        if (bias_en || drive_en)
            fail("outputs left on after EN glitches");

        // reset in every phase of the sequence
        $display("test: reset");
        for (int stage = 0; stage < 4; stage++) begin
            en_after_edge(1'b1, 7.0);
            #((stage == 0 ? 10 : SETTLE_PERIODS + 20) * PERIOD_NS);
            if (stage == 2) begin
                en = 1'b0;
                #(3.4 * PERIOD_NS);
            end
            if (stage == 3)
                #(17.3);
            #(13.1);
            rst_n = 1'b0;
            #(4.6 * PERIOD_NS);
            if (bias_en || drive_en)
                fail($sformatf("outputs %b%b while RST_N is low", bias_en, drive_en));
            en = 1'b0;
            #(2.2 * PERIOD_NS);
            rst_n = 1'b1;
            #(10 * PERIOD_NS);
        end

        // reset released with EN already high
        en = 1'b1;
        rst_n = 1'b0;
        #(3.7 * PERIOD_NS);
        rst_n = 1'b1;
        #((SETTLE_PERIODS + 6) * PERIOD_NS);
        if (!drive_en || drive_rose - bias_rose > SETTLE_PERIODS * PERIOD_NS + SLACK_NS)
            fail("no release within the count after reset with EN high");
        power_down(33.3);

        // random EN toggles
        $display("test: random EN toggles, seed %0d", seed);
        void'($urandom(seed));
        for (int i = 0; i < 200; i++) begin
            en = !en;
            case ($urandom_range(3))
                0: #($urandom_range(1, 100) * 0.01 * PERIOD_NS);
                1: #($urandom_range(1, 8) * PERIOD_NS + $urandom_range(0, 99) * 0.37);
                2: #($urandom_range(SETTLE_PERIODS - 10, SETTLE_PERIODS + 10) * PERIOD_NS + $urandom_range(0, 99) * 0.37);
                default: #($urandom_range(SETTLE_PERIODS + 4, 2 * SETTLE_PERIODS) * PERIOD_NS);
            endcase
        end
        en = 1'b0;
        #((STOP_PERIODS + 10) * PERIOD_NS);

        $display("celda_seq_tb: %0d releases, %0d bias starts, %0d bridge edges", drive_rises, bias_rises, edges);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
