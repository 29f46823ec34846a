`timescale 1ps / 1ps

// Conversion test of conversion_control around channel_model, wired as in the channel netlist
module conversion_test;

    localparam real PI            = 3.141592653589793;
    localparam int  PERIOD_PS     = 4000;
    localparam int  DAC           = 8;

    // Shortest usable window. Below 7 cycles a pulse of 10 % of full scale
    // has not raised above by the start of the discharge (the end comparator
    // takes 25 ns), so it reads 0 or two counts short; 8 keeps a cycle spare.
    localparam int  SHORT_WINDOW  = 8;

    localparam int  RULES = 9;

    // Reset leaves the integrator's charge to the servo in acquisition, and
    // the channel is allowed 20 us to settle, as after power-up
    localparam int  SETTLE_CYCLES = 5000;

    function automatic real full_scale(input bit high);
        return high ? 20e-12 : 5e-12;
    endfunction

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_in = 1'b0;
    logic       trigger = 1'b0;
    logic [3:0] dac_code = 4'(DAC);
    logic [5:0] int_cycles = 6'd48;
    real        in = 0.0;
    real        ibias = 0.0;

    logic soft_rst, hard_rst, connect, hold, discharge, acquire, range_latched;
    logic hit, above, valid, overflow, pileup, busy;
    logic [7:0] code;

    channel_model model (
        .in(in), .ibias(ibias), .dac_code(dac_code),
        .soft_rst(soft_rst), .hard_rst(hard_rst), .connect(connect), .hold(hold),
        .discharge(discharge), .acquire(acquire), .range(range_latched),
        .hit(hit), .above(above)
    );

    conversion_control control (
        .clk(clk), .rst_n(rst_n), .hit(hit), .trigger(trigger), .above(above),
        .range(range_in), .int_cycles(int_cycles),
        .soft_rst(soft_rst), .hard_rst(hard_rst), .connect(connect), .hold(hold),
        .discharge(discharge), .acquire(acquire), .range_latched(range_latched),
        .code(code), .valid(valid), .overflow(overflow), .pileup(pileup), .busy(busy)
    );

    always #(PERIOD_PS / 2) clk = ~clk;

    // Input current: two pulses and a burst of noise on a tail
    real  source [0:2];
    event source_changed;
    always @(source_changed) in = source[0] + source[1] + source[2];

    // SiPM pulse of 1 ns rise and 40 ns decay, charge = amplitude * 39 ns
    realtime pulse_time [0:2];

    task automatic pulse(input int slot, input real charge);
        real amplitude, t;
        amplitude = charge / 39e-9;
        pulse_time[slot] = $realtime;
        for (int k = 0; k < 8000; k++) begin
            t = k * 100e-12;
            source[slot] = amplitude * ($exp(-t / 40e-9) - $exp(-t / 1e-9));
            -> source_changed;
            #100;
        end
        source[slot] = 0.0;
        -> source_changed;
    endtask

    // Two whole periods of a 12 ns sine, so the burst adds no charge
    task automatic tail_noise();
        for (int k = 0; k < 240; k++) begin
            source[2] = 20e-6 * $sin(2.0 * PI * k / 120.0);
            -> source_changed;
            #100;
        end
        source[2] = 0.0;
        -> source_changed;
    endtask

    // Checks
    string case_name = "power-up";
    int    case_index = 0;
    int    failures = 0;
    int    checks = 0;
    bit    [RULES-1:0] rule_missed;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("miss: %s: %s", case_name, what);
        end
    endtask

    function automatic string rule_text(int rule);
        case (rule)
            0: return "discharge only with connect equal to range_latched, both resets off, hold and busy";
            1: return "hard reset only with hold and busy, never with discharge";
            2: return "idle outputs (soft reset on, hard reset, connect and discharge off) while not busy";
            3: return "hold high while hit is high";
            4: return "soft or hard reset on while acquire is high";
            5: return "overflow exactly when the valid code is 255";
            6: return "code, overflow and pileup steady while valid";
            7: return "range_latched steady while busy";
            default: return "range_latched follows the range pin within 3 cycles while idle";
        endcase
    endfunction

    task automatic miss_rule(input int rule);
        if (!rule_missed[rule]) begin
            rule_missed[rule] = 1'b1;
            failures++;
            $display("miss: %s: %s, broken at %0.1f ns", case_name, rule_text(rule), $realtime / 1000.0);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_index++;
        rule_missed = '0;
    endtask

    task automatic end_case();
        checks += RULES;
    endtask

    // Clock edges, numbered, for the records below
    int edges = 0;
    always @(posedge clk) edges++;

    // Hit
    int      hit_rise_edge, hit_fall_edge;
    realtime hit_rise_time, hit_fall_time;
    realtime hit_delay, start_time;
    always @(posedge hit) begin
        hit_rise_edge = edges;
        hit_rise_time = $realtime;
        hit_delay = $realtime - pulse_time[0];
        if (!busy) start_time = $realtime;
    end
    realtime trigger_fall_time = 0.0;
    always @(posedge trigger) if (!busy) start_time = $realtime;
    always @(negedge trigger) trigger_fall_time = $realtime;
    always @(negedge hit) begin
        hit_fall_edge = edges;
        hit_fall_time = $realtime;
    end

    // One record for each conversion, from the rise of busy
    int      conversions = 0;
    int      conv_start_edge, conv_end_edge;
    realtime conv_start_time, conv_end_time, conv_latency, conv_shortest_low;
    logic    conv_soft, conv_hold, conv_connect, conv_range, conv_hold_at_end;
    int      conv_discharges, conv_discharge_rise, conv_discharge_fall;
    logic    conv_valid_at_discharge;
    int      conv_hard_rises, conv_hard_first_rise, conv_hard_last_rise, conv_hard_fall;
    int      conv_soft_rise, conv_connect_fall;
    int      conv_valid_rises, conv_valid_edge;
    int      conv_hit_rises;
    logic [7:0] conv_code;
    logic    conv_overflow, conv_pileup;

    always @(posedge busy) if (rst_n) begin
        conversions++;
        conv_start_edge = edges;
        conv_start_time = $realtime;
        conv_latency = $realtime - start_time;
        conv_discharges = 0;
        conv_hard_rises = 0;
        conv_valid_rises = 0;
        conv_hit_rises = 0;
        conv_shortest_low = 1e9;
        conv_soft_rise = -1;
        conv_connect_fall = -1;
        #10;
        if (hard_rst && conv_hard_rises == 0) begin
            conv_hard_rises = 1;
            conv_hard_first_rise = edges;
            conv_hard_last_rise = edges;
        end
        conv_soft = soft_rst;
        conv_hold = hold;
        conv_connect = connect;
        conv_range = range_latched;
    end

    always @(negedge busy) if (rst_n) begin
        conv_end_edge = edges;
        conv_end_time = $realtime;
        #10 conv_hold_at_end = hold;
    end

    always @(posedge hit) if (busy && edges > conv_start_edge) begin
        conv_hit_rises++;
        if ($realtime - hit_fall_time < conv_shortest_low) conv_shortest_low = $realtime - hit_fall_time;
    end

    always @(posedge discharge) begin
        conv_discharges++;
        conv_discharge_rise = edges;
        conv_valid_at_discharge = valid;
    end
    always @(negedge discharge) conv_discharge_fall = edges;

    always @(posedge hard_rst) begin
        conv_hard_rises++;
        if (conv_hard_rises == 1) conv_hard_first_rise = edges;
        conv_hard_last_rise = edges;
    end
    always @(negedge hard_rst) conv_hard_fall = edges;

    always @(posedge soft_rst) if (busy) conv_soft_rise = edges;
    always @(negedge connect) if (busy) conv_connect_fall = edges;

    always @(posedge valid) begin
        conv_valid_rises++;
        conv_valid_edge = edges;
        #10;
        conv_code = code;
        conv_overflow = overflow;
        conv_pileup = pileup;
    end

    // Acquisition
    int release_edge, acquire_fall_edge;
    always @(negedge acquire) acquire_fall_edge = edges;

    // Rules that hold at every moment, sampled halfway between clock edges
    logic [3:0] hit_history = '0;
    logic [5:0] reset_history = '0;
    logic       last_valid = 1'b0, last_busy = 1'b0, last_range_latched = 1'b0, last_range_in = 1'b0;
    int         range_idle_samples = 0;
    logic [9:0] last_result = '0;

    always @(negedge clk) begin
        hit_history = {hit_history[2:0], hit === 1'b1};
        reset_history = {reset_history[4:0], rst_n === 1'b1};
        if (&reset_history) begin
            if (discharge && !(connect == range_latched && !hard_rst && !soft_rst && hold && busy))
                miss_rule(0);
            if (hard_rst && !(hold && busy && !discharge)) miss_rule(1);
            if (!busy && !(soft_rst && !hard_rst && !connect && !discharge)) miss_rule(2);
            if (&hit_history && !hold) miss_rule(3);
            if (acquire && !soft_rst && !hard_rst) miss_rule(4);
            if (valid && overflow != (code == 8'd255)) miss_rule(5);
            if (valid && last_valid && {code, overflow, pileup} != last_result) miss_rule(6);
            if (busy && last_busy && range_latched != last_range_latched) miss_rule(7);
            if (busy || range_in != last_range_in) range_idle_samples = 0;
            else                                  range_idle_samples++;
            if (range_idle_samples >= 3 && range_latched != range_in) miss_rule(8);
        end
        last_valid = valid;
        last_busy = busy;
        last_range_latched = range_latched;
        last_range_in = range_in;
        last_result = {code, overflow, pileup};
    end

    // Waits, each bounded by a count of clock cycles
    `define WAIT_FOR(condition, cycles) \
        for (int waited = 0; !(condition) && waited < (cycles); waited++) @(negedge clk)

    `define WAIT_FINE(condition, steps) \
        for (int waited = 0; !(condition) && waited < (steps); waited++) #100

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Pulses land at a different phase of the clock in each case
    task automatic phase();
        #((case_index * 1237) % PERIOD_PS);
    endtask

    task automatic check_reset_values(input string when);
        string wrong;
        wrong = "";
        if (soft_rst !== 1'b1)      wrong = {wrong, " soft_rst"};
        if (hard_rst !== 1'b0)      wrong = {wrong, " hard_rst"};
        if (connect !== 1'b0)       wrong = {wrong, " connect"};
        if (hold !== 1'b0)          wrong = {wrong, " hold"};
        if (discharge !== 1'b0)     wrong = {wrong, " discharge"};
        if (acquire !== 1'b1)       wrong = {wrong, " acquire"};
        if (range_latched !== 1'b0) wrong = {wrong, " range_latched"};
        if (code !== 8'd0)          wrong = {wrong, " code"};
        if (valid !== 1'b0)         wrong = {wrong, " valid"};
        if (overflow !== 1'b0)      wrong = {wrong, " overflow"};
        if (pileup !== 1'b0)        wrong = {wrong, " pileup"};
        if (busy !== 1'b0)          wrong = {wrong, " busy"};
        check(wrong == "", $sformatf("outputs not at their reset values %s:%s", when, wrong));
    endtask

    // Reset for 200 ns, so that a pulse in flight has ended, then acquisition
    task automatic reset_pulse();
        int started;
        rst_n = 1'b0;
        #1000 check_reset_values("1 ns after rst_n falls");
        #199_000 check_reset_values("at the end of reset");
        #1300 rst_n = 1'b1;
        release_edge = edges;
        started = conversions;
        `WAIT_FOR(!acquire, 40);
        check(!acquire && acquire_fall_edge - release_edge == 18,
              $sformatf("acquire fell %0d cycles after the release, expected 2 + 16",
                        acquire_fall_edge - release_edge));
        cycles(SETTLE_CYCLES);
        check(conversions == started, "a conversion started after reset with no new pulse");
    endtask

    // Follows one conversion to its end and holds it against the model's
    // prediction and the sequence. A negative charge (pile-up) skips the
    // code's check. late: 0 no hit after the code, 1 a hit in clear, 2 a hit
    // in release.
    task automatic finish_conversion(input int mark, input real charge, input bit high,
                                     input int window, input int pileup_expected, input int late);
        int predicted, tolerance, window_cycles, gap;
        realtime pulse_end;

        `WAIT_FOR(conversions > mark, 100);
        if (conversions == mark) begin
            check(1'b0, "no conversion started within 100 cycles");
            return;
        end
        `WAIT_FOR(!busy, 800);
        if (busy) begin
            check(1'b0, "busy still high 800 cycles after the start");
            return;
        end

        window_cycles = window < 1 ? 1 : window;
        predicted = model.predict_code(charge, high, window_cycles, dac_code);
        if (charge >= 0.0)
            $display("%-28s range %0d window %2d charge %5.2f pC: code %3d, predicted %3d, overflow %0d, pileup %0d",
                     case_name, high, window, charge * 1e12, conv_code, predicted, conv_overflow, conv_pileup);
        else
            $display("%-28s range %0d window %2d pile-up: code %3d, overflow %0d, pileup %0d",
                     case_name, high, window, conv_code, conv_overflow, conv_pileup);

        // Start
        check(conversions == mark + 1, $sformatf("%0d conversions, expected one", conversions - mark));
        check(conv_latency <= 1000.0, $sformatf("busy rose %0.0f ps after the start edge", conv_latency));
        check(!conv_soft && conv_hold && conv_connect == high && conv_range == high,
              $sformatf("at the hit soft_rst %0d hold %0d connect %0d range_latched %0d, expected 0 1 %0d %0d",
                        conv_soft, conv_hold, conv_connect, conv_range, high, high));

        // Window and discharge
        check(conv_discharges == 1, $sformatf("%0d discharges", conv_discharges));
        check(conv_discharge_rise - conv_start_edge == window_cycles + 3,
              $sformatf("discharge began %0d cycles after the hit, expected %0d + 3",
                        conv_discharge_rise - conv_start_edge, window_cycles));
        check(!conv_valid_at_discharge, "valid still high at the discharge");
        check(conv_valid_rises == 1 && conv_valid_edge == conv_discharge_fall,
              "valid did not rise once, with the end of the discharge");
        check(conv_discharge_fall - conv_discharge_rise == conv_code + 1,
              $sformatf("discharge lasted %0d cycles for code %0d",
                        conv_discharge_fall - conv_discharge_rise, conv_code));

        // Result
        // One count for the clock phase, or 1 % for the servo's share of
        // the charge before the hold, which the prediction leaves out
        tolerance = predicted / 100 > 1 ? predicted / 100 : 1;
        if (charge >= 0.0)
            check(conv_code + tolerance >= predicted && conv_code <= predicted + tolerance,
                  $sformatf("code %0d, predicted %0d", conv_code, predicted));
        check(conv_overflow == (conv_code == 8'd255), "overflow not set exactly at 255");
        if (charge >= 0.0 && predicted == 255)
            check(conv_code == 8'd255 && conv_overflow, "over range without code 255 and overflow");
        if (pileup_expected >= 0)
            check(conv_pileup == pileup_expected[0], $sformatf("pileup %0d, expected %0d", conv_pileup, pileup_expected));

        // Clear and release
        check(conv_hard_first_rise == conv_discharge_fall, "hard reset did not follow the discharge");
        case (late)
            0: check(conv_hard_rises == 1 && conv_hard_fall - conv_discharge_fall == 8,
                     $sformatf("hard reset lasted %0d cycles, expected 8", conv_hard_fall - conv_discharge_fall));
            1: begin
                gap = conv_hard_fall - hit_fall_edge;
                check(conv_hard_rises == 1 && gap >= 64 && gap <= 68,
                      $sformatf("hard reset ended %0d cycles after the late hit fell, expected 64 to 68", gap));
            end
            default: begin
                gap = conv_hard_fall - hit_fall_edge;
                check(conv_hard_rises == 2 && conv_hard_last_rise - hit_rise_edge <= 4,
                      "a hit in release did not bring the hard reset back within 4 cycles");
                check(gap >= 64 && gap <= 68,
                      $sformatf("hard reset ended %0d cycles after the late hit fell, expected 64 to 68", gap));
            end
        endcase
        if (late != 2) begin
            check(conv_soft_rise == conv_hard_fall, "soft reset did not return as the hard reset ended");
            check(!high || conv_connect_fall == conv_hard_fall, "connect did not fall as the hard reset ended");
        end
        check(conv_end_edge - conv_hard_fall == 16,
              $sformatf("release lasted %0d cycles, expected 16", conv_end_edge - conv_hard_fall));
        check(!conv_hold_at_end, "hold still high after busy fell");
        pulse_end = hit_fall_time > trigger_fall_time ? hit_fall_time : trigger_fall_time;
        check(conv_end_time - pulse_end <= 2.0e6,
              $sformatf("ready %0.0f ns after the end of the pulse or trigger", (conv_end_time - pulse_end) / 1000.0));
    endtask

    // One pulse, converted and checked, then 3 us of quiet
    task automatic convert(input string name, input bit high, input int window, input real charge);
        int mark;
        begin_case(name);
        range_in = high;
        int_cycles = 6'(window);
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, charge);
        join_none
        finish_conversion(mark, charge, high, window, 0, 0);
        cycles(750);
        end_case();
    endtask

    // Main
    initial begin : main
        int mark, count_before, low_count;
        real fraction [7];
        int  windows [3];

        fraction = '{0.1, 0.2, 0.5, 0.8, 1.0, 2.0, 10.0};
        windows = '{SHORT_WINDOW, 48, 63};
        for (int s = 0; s < 3; s++) source[s] = 0.0;
        -> source_changed;

        // Power-up: bias on, reset held, acquisition
        begin_case("power-up");
        ibias = 10e-6;
        #20_000 check_reset_values("during power-up");
        #81_300 rst_n = 1'b1;
        release_edge = edges;
        `WAIT_FOR(!acquire, 40);
        check(!acquire && acquire_fall_edge - release_edge == 18,
              $sformatf("acquire fell %0d cycles after the release, expected 2 + 16",
                        acquire_fall_edge - release_edge));
        cycles(500);
        end_case();

        // Charges, ranges and windows
        for (int high = 0; high < 2; high++)
            for (int w = 0; w < 3; w++)
                for (int f = 0; f < 7; f++)
                    if (windows[w] == 48 || f == 0 || f == 2 || f == 4 || f == 5)
                        convert($sformatf("%s %0.0f %% FS", high ? "high" : "low", fraction[f] * 100.0),
                                high[0], windows[w], fraction[f] * full_scale(high[0]));
        dac_code = 4'd0;
        convert("low 50 % FS, DAC code 0", 1'b0, 48, 2.5e-12);
        dac_code = 4'd15;
        convert("low 50 % FS, DAC code 15", 1'b0, 48, 2.5e-12);
        dac_code = 4'(DAC);

        // Second pulse in integration
        begin_case("hit in integration");
        range_in = 1'b0;
        int_cycles = 6'd48;
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, 0.5e-12);
        join_none
        `WAIT_FOR(busy, 100);
        #120_000;
        check(busy && !discharge && !hit, "not integrating with hit low when the second pulse came");
        fork
            pulse(1, 1.0e-12);
        join_none
        finish_conversion(mark, -1.0, 1'b0, 48, 1, 0);
        cycles(750);
        end_case();
        convert("after hit in integration", 1'b0, 48, 2.5e-12);

        // Second pulse in discharge
        begin_case("hit in discharge");
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, 2.5e-12);
        join_none
        `WAIT_FOR(discharge, 200);
        #100_000;
        check(discharge && !hit, "not discharging with hit low when the second pulse came");
        fork
            pulse(1, 1.0e-12);
        join_none
        finish_conversion(mark, -1.0, 1'b0, 48, 1, 0);
        cycles(750);
        end_case();
        convert("after hit in discharge", 1'b0, 48, 2.5e-12);

        // Second pulse in clear: the hard reset is held until hit has been
        // low for 64 cycles
        begin_case("hit in clear");
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, 2.5e-12);
        join_none
        `WAIT_FOR(hard_rst, 400);
        #2_000;
        fork
            pulse(1, 1.0e-12);
        join_none
        finish_conversion(mark, 2.5e-12, 1'b0, 48, 0, 1);
        cycles(750);
        check(conversions == mark + 1, "the late pulse was converted");
        end_case();
        convert("after hit in clear", 1'b0, 48, 2.5e-12);

        // Second pulse in release: back to clear
        begin_case("hit in release");
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, 2.5e-12);
        join_none
        `WAIT_FOR(hard_rst, 400);
        `WAIT_FOR(!hard_rst, 100);
        #16_000;
        check(busy && soft_rst && !hard_rst, "not in release when the second pulse came");
        fork
            pulse(1, 1.0e-12);
        join_none
        finish_conversion(mark, 2.5e-12, 1'b0, 48, 0, 2);
        cycles(750);
        check(conversions == mark + 1, "the late pulse was converted");
        end_case();
        convert("after hit in release", 1'b0, 48, 2.5e-12);

        // Pulse during the acquisition that follows a reset
        begin_case("hit in acquisition");
        rst_n = 1'b0;
        #200_000;
        phase();
        rst_n = 1'b1;
        release_edge = edges;
        mark = conversions;
        #8_000;
        fork
            pulse(0, 2.0e-12);
        join_none
        `WAIT_FOR(hit, 10);
        check(hit && acquire, "hit not high during acquisition");
        `WAIT_FOR(busy, 10);
        `WAIT_FOR(!busy, 400);
        check(!busy && !valid && conv_discharges == 0, "a pulse that rose during acquisition was converted");
        check(conv_hard_rises == 1 && conv_hard_fall - hit_fall_edge >= 64 && conv_hard_fall - hit_fall_edge <= 68,
              $sformatf("a pulse during acquisition was not dumped until hit had been low for 64 cycles (%0d hard resets, %0d cycles)", conv_hard_rises, conv_hard_fall - hit_fall_edge));
        cycles(750);
        end_case();
        convert("after hit in acquisition", 1'b0, 48, 2.5e-12);

        // Noisy trailing edges: hit falls and rises again within 4 cycles,
        // which must not count as pile-up
        for (int n = 0; n < 2; n++) begin
            begin_case(n == 0 ? "noisy tail in integration" : "noisy tail in discharge");
            range_in = n[0];
            int_cycles = n == 0 ? 6'd48 : 6'(SHORT_WINDOW);
            cycles(10);
            phase();
            mark = conversions;
            fork
                pulse(0, n == 0 ? 2.5e-12 : 10e-12);
            join_none
            `WAIT_FOR(hit, 20);
            `WAIT_FINE(!hit, 2000);
            fork
                tail_noise();
            join_none
            #100;
            check(n == 0 ? !discharge : discharge, "the tail did not fall in the intended state");
            finish_conversion(mark, n == 0 ? 2.5e-12 : 10e-12, n[0], int_cycles, 0, 0);
            check(conv_hit_rises >= 1 && conv_shortest_low < 12_000.0,
                  $sformatf("tail rose again %0d times, shortest low %0.1f ns", conv_hit_rises,
                            conv_shortest_low / 1000.0));
            cycles(750);
            end_case();
        end

        // Range writes during a conversion take effect at the next one
        for (int n = 0; n < 4; n++) begin
            string where [4];
            bit    from;
            where = '{"before the synchronised start", "in integration", "in discharge", "in clear"};
            from = n[0];
            begin_case({"range write ", where[n]});
            range_in = from;
            int_cycles = 6'd48;
            cycles(10);
            phase();
            mark = conversions;
            fork
                pulse(0, 0.5 * full_scale(from));
            join_none
            case (n)
                0: begin
                    `WAIT_FOR(busy, 100);
                    #1_000;
                end
                1: begin
                    `WAIT_FOR(busy, 100);
                    #60_000;
                end
                2: begin
                    `WAIT_FOR(discharge, 200);
                    #100_000;
                end
                default: begin
                    `WAIT_FOR(hard_rst, 400);
                    #4_000;
                end
            endcase
            range_in = ~from;
            finish_conversion(mark, 0.5 * full_scale(from), from, 48, 0, 0);
            cycles(750);
            end_case();
            convert({"after range write ", where[n]}, ~from, 48, 0.5 * full_scale(~from));
        end

        // A range write in the cycle of a hit: the conversion keeps the
        // range latched before the hit, and the next one takes the new range
        for (int n = 0; n < 2; n++) begin
            bit from;
            from = n[0];
            begin_case(from ? "range write with a hit, high" : "range write with a hit, low");
            range_in = from;
            int_cycles = 6'd48;
            cycles(10);
            phase();
            mark = conversions;
            fork
                pulse(0, 0.5 * full_scale(from));
            join_none
            `WAIT_FINE(hit, 2000);
            #100 range_in = ~from;
            check(hit_rise_edge == edges, "the range write fell outside the cycle of the hit");
            finish_conversion(mark, 0.5 * full_scale(from), from, 48, 0, 0);
            cycles(750);
            end_case();
            convert(from ? "after range write with a hit, high" : "after range write with a hit, low",
                    ~from, 48, 0.5 * full_scale(~from));
        end

        // Forced conversions: trigger alone reads the zero-charge code, and
        // trigger with a charge below the threshold reads that charge
        for (int n = 0; n < 4; n++) begin
            bit  high;
            real charge;
            high = n[0];
            charge = n < 2 ? 0.0 : 0.01 * full_scale(high);
            begin_case($sformatf("forced %s, %0.0f %% FS", high ? "high" : "low", charge / full_scale(high) * 100.0));
            range_in = high;
            int_cycles = 6'd48;
            cycles(10);
            phase();
            mark = conversions;
            trigger = 1'b1;
            if (charge > 0.0) begin
                #2_000;
                fork
                    pulse(0, charge);
                join_none
            end
            #20_000 trigger = 1'b0;
            finish_conversion(mark, charge, high, 48, 0, 0);
            check(!hit, "the charge below the threshold raised hit");
            cycles(750);
            end_case();
        end

        // A trigger during a conversion is not a second start
        begin_case("trigger in integration");
        range_in = 1'b0;
        int_cycles = 6'd48;
        cycles(10);
        phase();
        mark = conversions;
        fork
            pulse(0, 2.5e-12);
        join_none
        `WAIT_FOR(busy, 100);
        #100_000;
        trigger = 1'b1;
        #20_000 trigger = 1'b0;
        finish_conversion(mark, 2.5e-12, 1'b0, 48, 0, 0);
        cycles(750);
        check(conversions == mark + 1, "the trigger in integration started a conversion");
        end_case();

        // A hit in each of the last three cycles of acquisition is dumped,
        // not converted. The pulse is placed from the delay to its hit in the
        // conversion before it; acquire falls on edge release + 18, and edge
        // m comes at 4 m - 2 ns.
        for (int k = 1; k <= 3; k++) begin
            int      last_edge;
            realtime target;
            convert($sformatf("before hit %0d cycles before acquire falls", k), 1'b0, 48, 2.0e-12);
            begin_case($sformatf("hit %0d cycles before acquire falls", k));
            range_in = 1'b0;
            rst_n = 1'b0;
            #200_000;
            @(negedge clk) rst_n = 1'b1;
            release_edge = edges;
            mark = conversions;
            last_edge = release_edge + 18 - k;
            target = (4 * last_edge - 2) * 1000.0 + 1_500.0;
            #(target - hit_delay - $realtime);
            fork
                pulse(0, 2.0e-12);
            join_none
            `WAIT_FINE(hit, 1000);
            check(hit && hit_rise_edge == last_edge,
                  $sformatf("hit rose after edge %0d, intended %0d", hit_rise_edge - release_edge, 18 - k));
            `WAIT_FOR(busy, 10);
            `WAIT_FOR(!busy, 400);
            check(!busy && !valid && conv_discharges == 0,
                  "a pulse that rose in the last cycles of acquisition was converted");
            check(conv_hard_rises == 1 && conv_hard_fall - hit_fall_edge >= 64 && conv_hard_fall - hit_fall_edge <= 68,
                  $sformatf("the pulse was not dumped until hit had been low for 64 cycles (%0d hard resets, %0d cycles)",
                            conv_hard_rises, conv_hard_fall - hit_fall_edge));
            cycles(750);
            end_case();
        end
        convert("after hit at the end of acquisition", 1'b0, 48, 2.5e-12);

        // Reset in each state, then a normal conversion
        for (int n = 0; n < 5; n++) begin
            string where [5];
            where = '{"integration", "discharge", "clear", "release", "acquisition"};
            begin_case({"reset in ", where[n]});
            range_in = 1'b1;
            int_cycles = 6'd48;
            cycles(10);
            phase();
            if (n < 4) begin
                fork
                    pulse(0, 10e-12);
                join_none
                case (n)
                    0: begin
                        `WAIT_FOR(busy, 100);
                        #40_000;
                        check(busy && !discharge, "not integrating at the reset");
                    end
                    1: begin
                        `WAIT_FOR(discharge, 200);
                        #80_000;
                        check(discharge, "not discharging at the reset");
                    end
                    2: begin
                        `WAIT_FOR(hard_rst, 400);
                        #12_000;
                        check(hard_rst, "not clearing at the reset");
                    end
                    default: begin
                        `WAIT_FOR(hard_rst, 400);
                        `WAIT_FOR(!hard_rst, 100);
                        #20_000;
                        check(busy && soft_rst, "not in release at the reset");
                    end
                endcase
            end else begin
                rst_n = 1'b0;
                #200_000 rst_n = 1'b1;
                #30_000;
                check(acquire, "not acquiring at the reset");
            end
            reset_pulse();
            cycles(500);
            end_case();
            convert({"after reset in ", where[n]}, 1'b1, 48, 10e-12);
        end

        $display("conversion test: %0d cases, %0d checks, %0d conversions", case_index, checks, conversions);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound on the whole run
    initial begin
        #2_000_000_000;
        $fatal(1, "conversion test: did not finish within 2 ms of simulated time");
    end

endmodule
