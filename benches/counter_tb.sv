`timescale 1ps / 1ps

module counter_tb;

    localparam longint CLOCK = 20_000;          // ps, 50 MHz
    localparam longint FIRST_EDGE = 10_000;     // ps, first rising edge of the clock
    localparam int PERIODS = 50;
    localparam int WIDTH = 20;
    localparam longint FULL = (64'd1 << WIDTH) - 1;
    localparam longint NEAR = 2 * CLOCK;        // ps, spread of PWM edges about a TRI fall
    localparam longint JITTER = 1_500;          // ps, spread of each triangle period
    localparam int MAX_FALLS = 400;
    localparam int MAX_PULSES = 400;
    localparam int MAX_WINDOWS = 20;
    localparam int SHOWN = 40;                  // failure messages printed

    typedef enum {CENTRE, RISE, FALL, HIGH, LOW} pwm_mode;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             pwm = 1'b0;
    logic             tri_dir = 1'b0;
    logic [WIDTH-1:0] on_count;
    logic [WIDTH-1:0] total_count;
    logic             valid;
    logic             overflow;

    homir_counter dut (
        .clk(clk), .rst_n(rst_n), .pwm(pwm), .tri_dir(tri_dir),
        .on_count(on_count), .total_count(total_count), .valid(valid), .overflow(overflow)
    );

    always #(CLOCK / 2) clk = ~clk;

    // RESULTS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN) $display("FAIL at %0.3f us: %s", $realtime / 1e6, what);
        end
    endtask

    // STIMULUS PLAN
    integer seed = 1;
    int     falls = 0;                          // index of the last planned TRI fall
    longint fall_time [0:MAX_FALLS];
    longint rise_time [0:MAX_FALLS];            // TRI rise inside the period that fall_time opens
    int     pulses = 0;
    longint pulse_start [0:MAX_PULSES];
    longint pulse_end [0:MAX_PULSES];
    int     pulse_duty [0:MAX_PULSES];          // per mille of the triangle period

    function automatic longint spread(input longint half);
        longint draw;
        draw = $unsigned($random(seed));
        return draw % (2 * half + 1) - half;
    endfunction

    function automatic longint edge_after(input longint t);
        return FIRST_EDGE + ((t - FIRST_EDGE) / CLOCK + 1) * CLOCK;
    endfunction

    // An input edge on a clock edge would leave the sampling order to the simulator, so none is planned there.
    function automatic longint off_edge(input longint t);
        return (t - FIRST_EDGE) % CLOCK == 0 ? t + 1 : t;
    endfunction

    task automatic add_pulse(input longint start, input longint stop, input int duty);
        if (stop <= start || (pulses > 0 && start <= pulse_end[pulses - 1] + 2 * CLOCK))
            $fatal(1, "stimulus plan: PWM pulse %0d overlaps the one before", pulses);
        pulse_start[pulses] = off_edge(start);
        pulse_end[pulses] = off_edge(stop);
        pulse_duty[pulses] = duty;
        pulses++;
    endtask

    // CENTRE pulses are centred on the TRI rise. RISE and FALL put the PWM rise or fall within
    // two clocks either side of each TRI fall, as the integrator's crossings can.
    task automatic add_row(input int count, input longint period, input int duty, input pwm_mode mode,
                           input longint low_time);
        longint first, start, length, width, near, last_edge;
        first = fall_time[falls];
        for (int i = 0; i < count; i++) begin
            start = fall_time[falls];
            length = period + spread(JITTER);
            fall_time[falls + 1] = off_edge(start + length);
            rise_time[falls] = off_edge(start + (low_time > 0 ? low_time : length / 2) + spread(500));
            width = length * duty / 1000;
            near = spread(NEAR);
            case (mode)
                CENTRE: add_pulse(rise_time[falls] - width / 2, rise_time[falls] + width / 2, duty);
                RISE:   add_pulse(start + near, start + near + width, duty);
                FALL:   add_pulse(fall_time[falls + 1] + near - width, fall_time[falls + 1] + near, duty);
                default: ;
            endcase
            falls++;
            if (falls >= MAX_FALLS) $fatal(1, "stimulus plan: more than %0d periods", MAX_FALLS);
        end

        // The open sensor's PWM falls in the last clock before the row's final TRI fall, so every
        // sample of its window is high and the first sample of the next one is low.
        if (mode == HIGH) begin
            last_edge = edge_after(fall_time[falls]) - CLOCK;
            add_pulse(first - 3 * CLOCK - 7, last_edge + (fall_time[falls] - last_edge + 1) / 2, 1000);
        end
    endtask

    // EXPECTED WINDOWS
    int     windows = 0;
    longint window_start [0:MAX_WINDOWS];       // TRI fall that opens the window
    longint window_stop [0:MAX_WINDOWS];        // TRI fall that closes it, or mid-clock after its last sample
    longint window_valid [0:MAX_WINDOWS];       // rising edge that sets valid
    bit     window_overflow [0:MAX_WINDOWS];
    longint window_on_time [0:MAX_WINDOWS];     // ps of PWM high inside the window
    int     window_pulses [0:MAX_WINDOWS];      // PWM pulses that overlap it
    int     window_duty [0:MAX_WINDOWS];        // per mille, -1 where the duty steps inside
    bit     window_high [0:MAX_WINDOWS];        // PWM high at every sample
    longint sim_end;

    task automatic measure_pwm(input int w);
        longint low, high, first_sample, last_sample;
        first_sample = edge_after(window_start[w]);
        last_sample = edge_after(window_stop[w]) - CLOCK;
        window_on_time[w] = 0;
        window_pulses[w] = 0;
        window_duty[w] = -1;
        window_high[w] = 0;
        for (int i = 0; i < pulses; i++) begin
            low = pulse_start[i] > window_start[w] ? pulse_start[i] : window_start[w];
            high = pulse_end[i] < window_stop[w] ? pulse_end[i] : window_stop[w];
            if (high > low) begin
                window_on_time[w] += high - low;
                window_duty[w] = window_pulses[w] == 0 || window_duty[w] == pulse_duty[i] ? pulse_duty[i] : -1;
                window_pulses[w]++;
                if (pulse_start[i] < first_sample && pulse_end[i] > last_sample) window_high[w] = 1;
            end
        end
        if (window_pulses[w] == 0) window_duty[w] = 0;
    endtask

    // Windows follow from the planned TRI falls alone. A window whose 50th fall comes after its
    // 2^20-1 clocks closes at the last of them, and the next one opens at the next fall.
    task automatic plan_windows;
        int first, next;
        longint full_edge;
        sim_end = fall_time[falls] + 10 * CLOCK + 3;
        first = 0;
        while (first <= falls) begin
            full_edge = edge_after(fall_time[first]) + FULL * CLOCK;
            if (first + PERIODS <= falls && edge_after(fall_time[first + PERIODS]) <= full_edge) begin
                window_overflow[windows] = 0;
                window_stop[windows] = fall_time[first + PERIODS];
                window_valid[windows] = edge_after(window_stop[windows]) + 2 * CLOCK;
                next = first + PERIODS;
            end else begin
                window_overflow[windows] = 1;
                window_stop[windows] = full_edge - CLOCK / 2;
                window_valid[windows] = full_edge + 2 * CLOCK;
                next = first + 1;
                while (next <= falls && fall_time[next] < full_edge - CLOCK) next++;
            end
            if (window_valid[windows] < sim_end) begin
                if (windows == MAX_WINDOWS) $fatal(1, "stimulus plan: more than %0d windows", MAX_WINDOWS);
                window_start[windows] = fall_time[first];
                measure_pwm(windows);
                windows++;
                first = next;
            end else begin
                first = falls + 1;
            end
        end
    endtask

    // CYCLE MODEL
    // Follows the samples that the first synchronizer flops take of pwm and tri_dir. The inputs
    // hold still between their edges, so at each input edge the model takes at once the samples
    // of the rising clock edges since the one before. A window takes the samples from its
    // opening fall up to the one before its closing fall, and valid is set two edges later.
    bit               model_on = 0;
    longint           model_time;               // last input edge
    bit               model_pwm;
    bit               model_tri;
    bit               tri_sampled;
    bit               counting = 0;
    int               model_falls;
    longint           model_on_clocks;
    longint           model_total;
    int               model_readings = 0;
    longint           model_valid [0:MAX_WINDOWS];
    logic [2*WIDTH:0] model_reading [0:MAX_WINDOWS];    // overflow, on_count, total_count
    int               phase_errors = 0;

    task automatic take_sample(input longint at, input bit fell, input bit level);
        if (counting && fell) model_falls++;
        if (counting && ((fell && model_falls == PERIODS) || model_total == FULL)) begin
            if (model_readings <= MAX_WINDOWS) begin
                model_valid[model_readings] = at + 2 * CLOCK;
                model_reading[model_readings] = {!(fell && model_falls == PERIODS), WIDTH'(model_on_clocks),
                                                 WIDTH'(model_total)};
            end
            model_readings++;
            counting = 0;
        end
        if (fell && !counting) begin
            counting = 1;
            model_falls = 0;
            model_on_clocks = 0;
            model_total = 0;
        end
        if (counting) begin
            model_total++;
            model_on_clocks += level;
        end
    endtask

    task automatic take_samples(input longint upto);
        longint at, count, room;
        at = edge_after(model_time);
        count = (edge_after(upto) - at) / CLOCK;
        if (count > 0) begin
            take_sample(at, tri_sampled && !model_tri, model_pwm);
            tri_sampled = model_tri;
            count--;
            room = FULL - model_total;
            if (counting && count <= room) begin
                model_total += count;
                model_on_clocks += count * model_pwm;
            end else if (counting) begin
                model_total += room;
                model_on_clocks += room * model_pwm;
                take_sample(at + (room + 1) * CLOCK, 1'b0, model_pwm);
            end
        end
        model_time = upto;
    endtask

    // An input edge on a rising clock edge, or a clock level other than the model's, is a bench fault.
    always @(pwm or tri_dir) if (model_on) begin
        if (($time - FIRST_EDGE) % CLOCK == 0
            || (($time - FIRST_EDGE) % CLOCK != CLOCK / 2 && clk !== (($time - FIRST_EDGE) % CLOCK < CLOCK / 2)))
            phase_errors++;
        take_samples($time);
        model_pwm = pwm;
        model_tri = tri_dir;
        compare_readings;
    end

    // READINGS
    int               readings = 0;
    longint           valid_rise [0:MAX_WINDOWS];
    logic [2*WIDTH:0] reading [0:MAX_WINDOWS];          // overflow, on_count, total_count
    int               compared = 0;
    longint           last_rise = -1;
    longint           change;
    int               quiet_errors = 0;

    task automatic compare_readings;
        while (compared < readings && compared < model_readings && compared <= MAX_WINDOWS) begin
            check(valid_rise[compared] == model_valid[compared],
                  $sformatf("reading %0d: valid at %0d ps, model %0d ps", compared, valid_rise[compared],
                            model_valid[compared]));
            check(reading[compared][2*WIDTH] === model_reading[compared][2*WIDTH],
                  $sformatf("reading %0d: overflow %b, model %b", compared, reading[compared][2*WIDTH],
                            model_reading[compared][2*WIDTH]));
            check(reading[compared][2*WIDTH-1:WIDTH] === model_reading[compared][2*WIDTH-1:WIDTH],
                  $sformatf("reading %0d: on_count %0d, model %0d", compared, reading[compared][2*WIDTH-1:WIDTH],
                            model_reading[compared][2*WIDTH-1:WIDTH]));
            check(reading[compared][WIDTH-1:0] === model_reading[compared][WIDTH-1:0],
                  $sformatf("reading %0d: total_count %0d, model %0d", compared, reading[compared][WIDTH-1:0],
                            model_reading[compared][WIDTH-1:0]));
            compared++;
        end
    endtask

    // Outputs are read a picosecond after valid rises, when every flop of that edge has settled.
    always @(posedge valid) if (model_on) begin
        last_rise = $time;
        #1;
        check(quiet_errors == 0, $sformatf("outputs held since the last reading, %0d changes without valid",
                                           quiet_errors));
        quiet_errors = 0;
        if (readings <= MAX_WINDOWS) begin
            valid_rise[readings] = last_rise;
            reading[readings] = {overflow, on_count, total_count};
        end
        if (readings < windows) judge(readings, last_rise);
        else check(0, "valid pulse beyond the planned windows");
        readings++;
        compare_readings;
    end

    always @(negedge valid) if (model_on)
        check($time == last_rise + CLOCK, "valid one clock wide");

    always @(on_count or total_count or overflow) if (model_on) begin
        change = $time;
        #1;
        if (valid !== 1'b1 || last_rise != change) begin
            if (quiet_errors == 0 && failures < SHOWN)
                $display("note at %0.3f us: outputs changed outside a reading, valid %b overflow %b on_count %0d",
                         $realtime / 1e6, valid, overflow, on_count);
            quiet_errors++;
        end
    end

    // BOUNDS FROM THE STIMULUS
    longint on_clocks, total_clocks, length;

    task automatic judge(input int w, input longint rise);
        check(rise == window_valid[w], $sformatf("valid at %0d ps, planned for %0d ps",
                                                 rise, window_valid[w]));
        check(^{overflow, on_count, total_count} !== 1'bx, "outputs known at valid");
        on_clocks = on_count;
        total_clocks = total_count;
        length = window_stop[w] - window_start[w];
        check(overflow === window_overflow[w], $sformatf("overflow %b, stimulus %b", overflow, window_overflow[w]));
        if (window_overflow[w])
            check(total_clocks == FULL, $sformatf("total_count %0d saturates at %0d", total_clocks, FULL));
        else
            check(total_clocks * CLOCK - length < CLOCK && length - total_clocks * CLOCK < CLOCK,
                  $sformatf("total_count %0d within a clock of %0.3f", total_clocks, real'(length) / CLOCK));
        check(on_clocks * CLOCK - window_on_time[w] < CLOCK * (window_pulses[w] > 0 ? window_pulses[w] : 1)
              && window_on_time[w] - on_clocks * CLOCK < CLOCK * (window_pulses[w] > 0 ? window_pulses[w] : 1),
              $sformatf("on_count %0d within a clock a pulse of %0.3f over %0d pulses",
                        on_clocks, real'(window_on_time[w]) / CLOCK, window_pulses[w]));
        if (!window_overflow[w] && window_duty[w] >= 0)
            check(on_clocks * 1000 - window_duty[w] * total_clocks <= (PERIODS + 5) * 1000
                  && window_duty[w] * total_clocks - on_clocks * 1000 <= (PERIODS + 5) * 1000,
                  $sformatf("on_count %0d near duty %0d per mille of %0d", on_clocks, window_duty[w], total_clocks));
        if (window_high[w])
            check(on_clocks == total_clocks, "open sensor reads on_count = total_count");
        if (window_pulses[w] == 0)
            check(on_clocks == 0, "shorted sensor reads on_count = 0");
        $display("reading %0d at %0.3f ms: on_count %0d total_count %0d overflow %b duty %0.6f",
                 w, $realtime / 1e9, on_clocks, total_clocks, overflow,
                 total_clocks > 0 ? real'(on_clocks) / total_clocks : 0.0);
    endtask

    // RUN
    initial begin
        fall_time[0] = 100_000_007;
        add_row(50, 160_037_111, 100, RISE, 0);
        add_row(50, 166_411_903, 800, FALL, 0);
        add_row(20, 249_517_313, 350, CENTRE, 0);      // duty and period step inside a window
        add_row(30, 161_229_701, 600, CENTRE, 0);
        add_row(50, 163_871_309, 1000, HIGH, 0);       // open sensor
        add_row(50, 171_339_113, 0, LOW, 0);           // shorted sensor
        add_row(50, 420_123_457, 500, CENTRE, 0);      // 50 periods past 2^20-1 clocks
        add_row(1, 21_200_000_003, 300, RISE, 60_000_001);  // triangle stopped while rising
        add_row(3, 160_777_777, 450, RISE, 0);
        plan_windows;

        fork
            begin
                #(off_edge(fall_time[0] - 60_000_000) - $time) tri_dir = 1'b1;
                for (int j = 0; j < falls; j++) begin
                    #(fall_time[j] - $time) tri_dir = 1'b0;
                    #(rise_time[j] - $time) tri_dir = 1'b1;
                end
                #(fall_time[falls] - $time) tri_dir = 1'b0;
            end
            begin
                for (int i = 0; i < pulses; i++) begin
                    #(pulse_start[i] - $time) pwm = 1'b1;
                    #(pulse_end[i] - $time) pwm = 1'b0;
                end
            end
        join_none

        #123_457 rst_n = 1'b1;
        #(1_005_001 - $time);
        model_time = $time;
        model_pwm = pwm;
        model_tri = tri_dir;
        tri_sampled = tri_dir;
        model_on = 1'b1;
        #(sim_end - $time);

        take_samples(sim_end);
        compare_readings;
        check(phase_errors == 0, $sformatf("input edges off the rising clock edges, %0d seen on them", phase_errors));
        check(quiet_errors == 0, "outputs held after the last reading");
        check(valid === 1'b0, "valid low at the end");
        check(readings == windows, $sformatf("%0d valid pulses for %0d planned windows", readings, windows));
        check(model_readings == readings, $sformatf("%0d readings from the model", model_readings));
        $display("conversions = %0d", readings);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
