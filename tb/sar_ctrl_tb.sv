`timescale 1ns/1ps

module sar_ctrl_tb;

    // clock, 1.2 MHz on a 1 ps grid
    localparam longint HALF_PS   = 416_667;
    localparam longint PERIOD_PS = 2 * HALF_PS;
    localparam real    HALF      = HALF_PS / 1000.0;

    // pwrsw reset timing, the bounds of the power-down sequence
    localparam longint ASSERT_PS  = 80_000;
    localparam longint RELEASE_PS = 150_000;

    // inputs change at least this far from a clk edge, because a zero-delay
    // simulation resolves a tie in arbitrary order
    localparam longint GUARD_PS    = 5_000;
    localparam real    CHECK_DELAY = 1.0;

    // modes and the register file's reset values
    localparam int FULL       = 0;
    localparam int RESOLUTION = 1;
    localparam int THRESHOLD  = 2;
    localparam int BINS       = 3;
    localparam int LAST       = 4;
    localparam int MID_SCALE  = 128;
    localparam int NO_LAST    = -1;
    localparam int STEP_LIMIT = 64;
    localparam int BELOW_MSB  = 8'h7f;
    localparam logic [7:0] RESET_RESOLUTION = 8'h08;
    localparam logic [7:0] RESET_THRESHOLD  = 8'h80;

    // cycles 0 to 2 track and sample, a search takes at most 15 decisions
    // (cycles 3 to 17), and DONE fills the cycle after the last
    localparam int FULL_CYCLES     = 12;
    localparam int LONGEST_SEARCH  = 15;
    localparam int LAST_DECIDING   = 2 + LONGEST_SEARCH;
    localparam int LONGEST_CYCLES  = LAST_DECIDING + 2;
    localparam int PLAN_MAX        = 16;

    localparam int TRIM_SAMPLED        = 21;
    localparam int TRIM_COUNT          = 7;
    localparam int LIST_MAX            = 2048;
    localparam int MODE_CONVERSIONS    = 3000;
    localparam int RANDOM_START_EVENTS = 400;
    localparam int PD_REPEATS          = 3;
    localparam int LONG_PD_REPEATS     = 2;
    localparam int WATCHDOG_CYCLES     = 300_000;

    // a last-code search of 15 decisions
    localparam int LONG_LAST  = 157;
    localparam int LONG_CODE  = 236;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       pd = 1'b1;
    logic       rst_n;
    logic [2:0] mode = 3'd0;
    logic       cfg_we = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_data = 8'd0;
    logic       track, sample, ckc, dec, done, ready;
    logic [7:0] d, dout;
    logic [4:0] trim = 5'(TRIM_SAMPLED);

    sar_ctrl logic_core (
        .clk, .start, .rst_n, .dec, .mode, .cfg_we, .cfg_addr, .cfg_data,
        .track, .sample, .ckc, .d, .dout, .done, .ready
    );

    leaps_frontend front_end (
        .track, .sample, .ckc, .d, .trim, .dec
    );

    always #(HALF) clk = ~clk;

    // pwrsw turns pd into the asynchronous active-low reset of the logic. it is
    // modelled as rst_n falling 80 ns after pd rises and rising 150 ns after pd
    // falls, the assert and release times that pwrsw is designed to
    assign #(RELEASE_PS / 1000.0, ASSERT_PS / 1000.0) rst_n = !pd;

    integer stimulus_seed;
    int     failures = 0;
    int     checks = 0;
    bit     checking = 1'b0;

    function automatic void fail(input string check, input string detail);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
    endfunction

    function automatic int uniform(input longint low, input longint high);
        return $dist_uniform(stimulus_seed, int'(low), int'(high));
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    // stretch a delay so that now + delay + lead stays clear of every clk edge
    function automatic longint clear_of_edges(input longint delay_ps, input longint lead_ps);
        longint phase = (now_ps() + delay_ps + lead_ps) % HALF_PS;
        if (phase < GUARD_PS)
            return delay_ps + GUARD_PS - phase;
        if (phase > HALF_PS - GUARD_PS)
            return delay_ps + HALF_PS - phase + GUARD_PS;
        return delay_ps;
    endfunction

    task automatic wait_ps(input longint delay_ps);
        #(delay_ps / 1000.0);
    endtask

    // levels and trim codes
    real level_list [0:LIST_MAX-1];
    int  trim_list  [0:LIST_MAX-1];
    int  list_size = 0;
    int  trim_codes [0:TRIM_COUNT-1];

    function automatic real trim_shift(input int trim_code);
        return (trim_code - TRIM_SAMPLED) / 2.0;
    endfunction

    // the model must give the code at the level and 0.4 LSB either side
    function automatic bit level_gives(input real level, input int trim_code, input int code);
        real lsb = front_end.vdd / 256.0;
        logic [7:0] centre, low, high;
        centre = front_end.expected_code(level, 5'(trim_code));
        low    = front_end.expected_code(level - 0.4 * lsb, 5'(trim_code));
        high   = front_end.expected_code(level + 0.4 * lsb, 5'(trim_code));
        checks++;
        if (centre !== 8'(code) || low !== 8'(code) || high !== 8'(code)) begin
            fail("bin_centre", $sformatf("level %0.6f V, trim %0d: model gives %0d, %0d, %0d at -0.4, 0, +0.4 LSB, expected %0d",
                                         level, trim_code, low, centre, high, code));
            return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic add_level(input real level, input int trim_code, input int code);
        void'(level_gives(level, trim_code, code));
        level_list[list_size] = level;
        trim_list[list_size] = trim_code;
        list_size++;
    endtask

    // bin centres of every code that lies inside the supply, visited in a
    // scattered order so that consecutive levels are far apart
    task automatic build_levels();
        real lsb = front_end.vdd / 256.0;
        real level;
        int  code;
        trim_codes = '{21, 0, 8, 20, 22, 16, 31};
        for (int t = 0; t < TRIM_COUNT; t++) begin
            // the ends are clear of every transition only within one step of the sampled code
            if (trim_codes[t] >= TRIM_SAMPLED - 1 && trim_codes[t] <= TRIM_SAMPLED + 1) begin
                add_level(0.0, trim_codes[t], 0);
                add_level(front_end.vdd, trim_codes[t], 255);
            end
            for (int j = 0; j < 256; j++) begin
                code = (j * 101) % 256;
                level = (code + 0.5 + trim_shift(trim_codes[t])) * lsb;
                if (level >= 0.0 && level <= front_end.vdd * (1.0 + 1e-9))
                    add_level(level, trim_codes[t], code);
            end
        end
    endtask

    // search reference, the rules of leaps/modes.py
    // plan_search replays a conversion from its first trial. each decision
    // comes from the code given (an ideal comparator) or, with code -1, from
    // the decisions taken so far, and the replay stops at the first trial
    // that has none yet (plan_pending). a last code of -1 is the one that pd
    // leaves, which the logic holds as 128 but does not use
    logic [7:0] file_ref [0:7];
    bit         decision_list [0:PLAN_MAX-1];
    int         decision_count = 0;
    int         plan_trials [0:PLAN_MAX-1];
    int         plan_size;
    bit         plan_pending;
    bit         plan_overflow;
    int         plan_code;
    int         plan_result;
    int         plan_low;
    int         plan_plates;
    int         plan_last;

    task automatic reset_file();
        file_ref[0] = RESET_RESOLUTION;
        file_ref[1] = RESET_THRESHOLD;
        for (int k = 2; k < 8; k++)
            file_ref[k] = 8'h00;
    endtask

    function automatic bit plan_decide(input int trial);
        bit taken = 1'b0;
        if (plan_size >= PLAN_MAX) begin
            plan_overflow = 1'b1;
            plan_pending = 1'b1;
            return 1'b0;
        end
        if (plan_code >= 0)
            taken = plan_code >= trial;
        else if (plan_size < decision_count)
            taken = decision_list[plan_size];
        else
            plan_pending = 1'b1;
        plan_trials[plan_size] = trial;
        plan_size++;
        return taken;
    endfunction

    function automatic int mode_taken(input int mode_value);
        return mode_value >= RESOLUTION && mode_value <= LAST ? mode_value : FULL;
    endfunction

    function automatic int resolution_of(input logic [7:0] value);
        return value[3:0] >= 1 && value[3:0] <= 8 ? int'(value[3:0]) : 8;
    endfunction

    // units of the groups below the msb that rise and that fall between two trials
    function automatic int rising_units(input int previous, input int trial);
        return trial & ~previous & BELOW_MSB;
    endfunction

    function automatic int falling_units(input int previous, input int trial);
        return previous & ~trial & BELOW_MSB;
    endfunction

    // a move may raise and drop at most STEP_LIMIT units
    function automatic bit within_step(input int previous, input int trial);
        return rising_units(previous, trial) <= STEP_LIMIT && falling_units(previous, trial) <= STEP_LIMIT;
    endfunction

    // the trial after previous on the way to target. a farther target is
    // approached through the level that changes only its first differing bit
    // (upward) or first clears the lower bits that it must lose (downward)
    function automatic int limit_step(input int previous, input int target);
        int lower = 0;
        bit found = 1'b0;
        if (within_step(previous, target))
            return target;
        for (int k = 6; k >= 0 && !found; k--)
            if (((previous ^ target) >> k) & 1) begin
                lower = (1 << k) - 1;
                found = 1'b1;
            end
        if ((target & BELOW_MSB) > (previous & BELOW_MSB))
            return target & ~lower;
        return previous & ~(previous & ~target & lower);
    endfunction

    task automatic plan_search(input int mode_value, input int code, input int last_code);
        int  taken_mode, decisions, edge_count;
        int  trial, target, low, high, step, pending, settled, below, middle;
        int  edges [0:7];
        bit  keep, gallop, upward, limited, ended;

        plan_size = 0;
        plan_pending = 1'b0;
        plan_overflow = 1'b0;
        plan_code = code;
        plan_result = -1;
        plan_last = last_code;

        taken_mode = mode_taken(mode_value);
        edge_count = taken_mode == THRESHOLD ? 1 : file_ref[0][6:4];
        for (int k = 0; k < 7; k++)
            edges[k] = file_ref[k + 1];
        edges[7] = 0;
        decisions = taken_mode == FULL ? 8 : resolution_of(file_ref[0]);

        trial = MID_SCALE;
        low = 0;
        high = 256;
        gallop = last_code >= 0;
        upward = 1'b0;
        step = 0;
        limited = 1'b0;
        ended = 1'b0;
        while (!ended) begin
            keep = plan_decide(trial);
            if (plan_pending)
                break;
            if (keep)
                low = trial;
            else
                high = trial;

            case (taken_mode)
                FULL, RESOLUTION: begin
                    if (plan_size == decisions) begin
                        ended = 1'b1;
                        plan_result = low;
                        if (taken_mode == FULL)
                            plan_last = low;
                    end
                    target = (low + high) / 2;
                end

                THRESHOLD, BINS: begin
                    settled = 0;
                    below = 0;
                    for (int k = 0; k < edge_count; k++) begin
                        settled += edges[k] <= low;
                        below += edges[k] < high;
                    end
                    middle = (settled + below) / 2;
                    if (settled >= below || edges[middle] <= low || edges[middle] >= high) begin
                        ended = 1'b1;
                        plan_result = settled;
                    end
                    target = edges[middle];
                end

                LAST: begin
                    // step out 1, 2, 4 ... from the last code until the input
                    // is bracketed, then bisect. a trial that falls short of
                    // its target leaves the stepping where it was
                    if (plan_size == 1 && last_code == low) begin
                        // a last code at the bracket's low end is decided already
                        upward = 1'b1;
                        step = 1;
                    end else if (plan_size > 1 && gallop && !limited) begin
                        if (step == 0) begin
                            upward = keep;
                            step = 1;
                        end else if (keep == upward)
                            step *= 2;
                        else
                            gallop = 1'b0;
                    end
                    pending = step == 0 ? last_code : upward ? last_code + step : last_code - step;
                    gallop = gallop && last_code >= 0 && low < pending && pending < high;
                    target = gallop ? pending : (low + high) / 2;
                    if (!gallop && target == low) begin
                        ended = 1'b1;
                        plan_result = low;
                        plan_last = low;
                    end
                end
            endcase

            if (!ended) begin
                limited = !within_step(trial, target);
                trial = limit_step(trial, target);
            end
        end

        // the bottom plates go to the bracket's low end after the search, or
        // stay on the last trial if that move is beyond the step limit
        plan_low = low;
        plan_plates = within_step(trial, low) ? low : trial;
    endtask

    // level source: the sweep list, random jumps or the queue
    localparam int SWEEP  = 0;
    localparam int JUMPS  = 1;
    int level_source = SWEEP;
    int next_level = 0;
    int queue_codes [0:7];
    int queue_size = 0;

    // a code, often one at the edge of the step limit or of a half
    function automatic int some_code();
        int near [0:5] = '{0, 64, 127, 128, 192, 255};
        int code;
        if (uniform(0, 2) != 0)
            return uniform(0, 255);
        code = uniform(0, 1) ? MID_SCALE + uniform(STEP_LIMIT - 2, STEP_LIMIT + 2)
                             : MID_SCALE - uniform(STEP_LIMIT - 2, STEP_LIMIT + 2);
        if (uniform(0, 1))
            code = near[uniform(0, 5)] + uniform(-1, 1);
        return code < 0 ? 0 : code > 255 ? 255 : code;
    endfunction

    // the next code is near the last code, anywhere, in the other half, or
    // on a register's value, so that the last-code search meets the last
    // code on both sides of the input and thresholds and edges are met exactly
    function automatic int jump_code(input int last_code);
        int code;
        case (uniform(0, 9))
            0, 1, 2, 3: begin
                code = last_code + (uniform(0, 1) ? 1 : -1) * uniform(0, 1 << uniform(0, 7));
                if (last_code >= MID_SCALE)
                    code = code < MID_SCALE ? MID_SCALE : code > 255 ? 255 : code;
                else
                    code = code < 0 ? 0 : code > MID_SCALE - 1 ? MID_SCALE - 1 : code;
            end
            4, 5: code = last_code >= MID_SCALE ? uniform(0, MID_SCALE - 1) : uniform(MID_SCALE, 255);
            6, 7: begin
                code = file_ref[uniform(1, 7)] + uniform(-1, 1);
                code = code < 0 ? 0 : code > 255 ? 255 : code;
            end
            default: code = some_code();
        endcase
        return code;
    endfunction

    task automatic set_level(input int code, input int trim_code);
        real lsb = front_end.vdd / 256.0;
        real level = (code + 0.5 + trim_shift(trim_code)) * lsb;
        if (level < 0.0 || level > front_end.vdd) begin
            trim_code = TRIM_SAMPLED;
            level = (code + 0.5) * lsb;
        end
        void'(level_gives(level, trim_code, code));
        front_end.vin = level;
        trim = 5'(trim_code);
    endtask

    task automatic queue_code(input int code);
        queue_codes[queue_size] = code;
        queue_size++;
    endtask

    // cycle-level reference
    // cycle is -1 when idle and counts from 0 at the launch edge; done_ref
    // marks the DONE cycle, which counts as idle for launches and writes
    int         cycle = -1;
    int         cycle_ended = -1;
    bit         done_ref = 1'b0;
    bit         done_ended = 1'b0;
    int         edges_after_release = 0;
    logic       ready_ref = 1'b0;
    logic [7:0] code_ref = 8'd0;
    logic [7:0] dout_ref = 8'd0;
    int         mode_ref = FULL;
    logic [2:0] mode_at_launch = 3'd0;
    int         last_ref = NO_LAST;
    bit         last_known = 1'b1;
    int         last_used = NO_LAST;
    int         ckc_rises = 0;
    int         ckc_rises_ended = 0;
    int         conversions_begun = 0;
    int         conversions_checked = 0;
    real        level_sampled;
    int         trim_sampled;
    bit         level_known = 1'b0;
    int         trial_seen [0:PLAN_MAX-1];
    int         trials_seen = 0;
    event       reference_updated;

    // coverage
    int mode_counts [0:7];
    int edge_counts [0:7];
    int resolution_counts [0:15];
    int writes_taken = 0;
    int writes_ignored = 0;
    int writes_at_launch = 0;
    int last_inside = 0;
    int last_outside = 0;
    int last_after_pd = 0;
    int last_at_low = 0;
    int longest_search = 0;
    int plates_held = 0;
    int long_pd_cycles [0:LONGEST_CYCLES-1];

    function automatic bit deciding(input int at_cycle, input bit in_done);
        return at_cycle >= 3 && !in_done;
    endfunction

    always @(posedge ckc) begin
        ckc_rises++;
        if (trials_seen < PLAN_MAX)
            trial_seen[trials_seen] = d;
        trials_seen++;
    end

    always @(negedge rst_n) begin
        cycle = -1;
        done_ref = 1'b0;
        edges_after_release = 0;
        ready_ref = 1'b0;
        code_ref = 8'd0;
        dout_ref = 8'd0;
        ckc_rises = 0;
        level_known = 1'b0;
        reset_file();
        last_ref = NO_LAST;
        last_known = 1'b1;
    end

    always @(posedge clk) begin : reference
        logic ready_before;
        bit   busy_before;
        cycle_ended = cycle;
        done_ended = done_ref;
        ckc_rises_ended = ckc_rises;
        ckc_rises = 0;
        if (rst_n === 1'b1) begin
            ready_before = ready_ref;
            busy_before = cycle >= 0 && !done_ref;
            if (edges_after_release < 2)
                edges_after_release++;
            ready_ref = edges_after_release >= 2;

            // register file
            if (cfg_we === 1'b1) begin
                if (busy_before)
                    writes_ignored++;
                else begin
                    file_ref[cfg_addr] = cfg_data;
                    writes_taken++;
                    if (start && ready_before)
                        writes_at_launch++;
                end
            end

            // sequence
            if (busy_before && cycle >= 3) begin
                decision_list[decision_count] = dec;
                decision_count++;
                plan_search(mode_ref, -1, last_used);
                if (plan_overflow)
                    fail("reference", $sformatf("more than %0d trials, cycle %0d", PLAN_MAX, cycle));
                cycle++;
                if (plan_pending)
                    code_ref = 8'(plan_trials[plan_size - 1]);
                else begin
                    done_ref = 1'b1;
                    code_ref = 8'(plan_plates);
                    dout_ref = 8'(plan_result);
                    if (mode_taken(mode_ref) == FULL || mode_taken(mode_ref) == LAST)
                        last_ref = plan_last;
                end
            end else if (busy_before) begin
                cycle++;
                if (cycle == 1) begin
                    mode_ref = mode;
                    if (mode !== mode_at_launch)
                        fail("mode_hold", $sformatf("the testbench changed MODE from %0d to %0d in cycle 0",
                                                    mode_at_launch, mode));
                end
                if (cycle == 2) begin
                    decision_count = 0;
                    trials_seen = 0;
                    last_used = last_ref;
                    plan_search(mode_ref, -1, last_used);
                    code_ref = 8'(plan_trials[0]);
                    level_sampled = front_end.vin;
                    trim_sampled = trim;
                    level_known = last_known || mode_taken(mode_ref) != LAST;
                end
            end else if (start && ready_before) begin
                cycle = 0;
                done_ref = 1'b0;
                mode_at_launch = mode;
            end else begin
                cycle = -1;
                done_ref = 1'b0;
            end

            if (cycle == 0) begin
                conversions_begun++;
                if (queue_size > 0) begin
                    set_level(queue_codes[0], TRIM_SAMPLED);
                    for (int k = 1; k < queue_size; k++)
                        queue_codes[k - 1] = queue_codes[k];
                    queue_size--;
                end else if (level_source == JUMPS)
                    set_level(jump_code(last_ref), uniform(0, 3) == 0 ? trim_codes[uniform(0, TRIM_COUNT - 1)] : TRIM_SAMPLED);
                else begin
                    front_end.vin = level_list[next_level % list_size];
                    trim = 5'(trim_list[next_level % list_size]);
                    next_level++;
                end
            end
        end
        -> reference_updated;
    end

    // checks
    task automatic expect_bit(input string name, input logic value, input logic expected);
        checks++;
        if (value !== expected)
            fail(name, $sformatf("got %b, expected %b, cycle %0d%s", value, expected, cycle, done_ref ? " (done)" : ""));
    endtask

    task automatic expect_byte(input string name, input logic [7:0] value, input logic [7:0] expected);
        checks++;
        if (value !== expected)
            fail(name, $sformatf("got %0d, expected %0d, cycle %0d%s, mode %0d", value, expected, cycle,
                                 done_ref ? " (done)" : "", mode_ref));
    endtask

    function automatic string trial_text(input int size, input bit seen);
        string text = "";
        for (int k = 0; k < size && k < PLAN_MAX; k++)
            text = {text, $sformatf(" %0d", seen ? trial_seen[k] : plan_trials[k])};
        return text;
    endfunction

    // the conversion that has just ended, against an ideal comparator at the
    // model's code of the sampled level
    task automatic check_conversion();
        int    code = front_end.expected_code(level_sampled, 5'(trim_sampled));
        int    taken = mode_taken(mode_ref);
        bit    matched;
        string registers = "";
        for (int k = 0; k < 8; k++)
            registers = {registers, $sformatf(" %0d", file_ref[k])};
        plan_search(mode_ref, code, last_used);
        checks++;
        conversions_checked++;
        matched = trials_seen == plan_size && dout === 8'(plan_result);
        for (int k = 0; k < plan_size && matched; k++)
            matched = trial_seen[k] == plan_trials[k];
        if (!matched)
            fail("conversion", $sformatf("mode %0d, code %0d, last code %0d, registers%s: trials%s, dout %0d; expected trials%s, dout %0d",
                                         mode_ref, code, last_used, registers, trial_text(trials_seen, 1'b1),
                                         dout, trial_text(plan_size, 1'b0), plan_result));
        for (int k = 0; k < trials_seen && k < PLAN_MAX; k++) begin
            checks++;
            if (trial_seen[k] - code > MID_SCALE || code - trial_seen[k] > MID_SCALE)
                fail("top_swing", $sformatf("mode %0d, code %0d: trial %0d lies more than VDD/2 from the input",
                                            mode_ref, code, trial_seen[k]));
            checks++;
            if (k > 0 && !within_step(trial_seen[k - 1], trial_seen[k]))
                fail("trial_step", $sformatf("mode %0d, code %0d: trial %0d follows %0d",
                                             mode_ref, code, trial_seen[k], trial_seen[k - 1]));
        end

        // the plates' move to the low end after the last trial
        checks++;
        if (trials_seen > 0 && trials_seen <= PLAN_MAX && !within_step(trial_seen[trials_seen - 1], d))
            fail("trial_step", $sformatf("mode %0d, code %0d: the plates go to %0d after trial %0d",
                                         mode_ref, code, d, trial_seen[trials_seen - 1]));

        mode_counts[mode_ref]++;
        if (taken == BINS) begin
            edge_counts[file_ref[0][6:4]]++;
            for (int k = 2; k <= file_ref[0][6:4]; k++) begin
                checks++;
                if (file_ref[k] <= file_ref[k - 1])
                    fail("ascending", $sformatf("the testbench wrote edges that do not ascend:%s", registers));
            end
        end
        if (taken == RESOLUTION)
            resolution_counts[file_ref[0][3:0]]++;
        if (taken == LAST) begin
            if (last_used == NO_LAST)
                last_after_pd++;
            else if (last_used == (code >= MID_SCALE ? MID_SCALE : 0))
                last_at_low++;
            else if ((code >= MID_SCALE) == (last_used >= MID_SCALE))
                last_inside++;
            else
                last_outside++;
        end
        if (plan_size > longest_search)
            longest_search = plan_size;
        if (plan_plates != plan_low)
            plates_held++;
    endtask

    task automatic check_edge();
        expect_bit("track", track, cycle >= 0 && cycle <= 2);
        expect_bit("sample", sample, cycle >= 2 && !done_ref);
        expect_bit("done", done, done_ref);
        expect_bit("ready", ready, ready_ref);
        expect_bit("ckc", ckc, 1'b0);
        expect_byte("d", d, code_ref);
        expect_byte("dout", dout, dout_ref);
        checks++;
        if (ckc_rises_ended != deciding(cycle_ended, done_ended))
            fail("ckc_pulses", $sformatf("%0d rises of ckc in cycle %0d", ckc_rises_ended, cycle_ended));
        if (done_ref && level_known)
            check_conversion();
    endtask

    task automatic check_reset_values();
        expect_bit("reset_track", track, 1'b0);
        expect_bit("reset_sample", sample, 1'b0);
        expect_bit("reset_ckc", ckc, 1'b0);
        expect_byte("reset_d", d, 8'd0);
        expect_byte("reset_dout", dout, 8'd0);
        expect_bit("reset_done", done, 1'b0);
        expect_bit("reset_ready", ready, 1'b0);
    endtask

    always @(posedge clk) if (checking) begin
        #(CHECK_DELAY);
        if (checking) begin
            check_edge();
            if (rst_n !== 1'b1)
                check_reset_values();
        end
    end

    always @(negedge clk) if (checking) begin
        #(CHECK_DELAY);
        if (checking)
            expect_bit("ckc", ckc, rst_n === 1'b1 && deciding(cycle, done_ref));
    end

    always @(negedge rst_n) if (checking) begin
        #(CHECK_DELAY);
        check_reset_values();
    end

    // TOP stays within VDD/2 of VDD at every decision
    always @(posedge ckc) if (checking && level_known && deciding(cycle, done_ref)) begin
        #(CHECK_DELAY);
        checks++;
        if (front_end.top < 0.5 * front_end.vdd || front_end.top > 1.5 * front_end.vdd)
            fail("top_range", $sformatf("TOP %0.4f V with VDD %0.4f V at trial %0d", front_end.top, front_end.vdd, d));
    end

    // ready must rise at the second rising clk edge after the reset is released
    int edges_to_ready = 0;

    always @(posedge rst_n)
        edges_to_ready = 0;

    always @(posedge clk)
        if (rst_n === 1'b1)
            edges_to_ready++;

    always @(posedge ready) if (checking) begin
        checks++;
        if (edges_to_ready != 2)
            fail("ready_edge", $sformatf("ready rose at rising edge %0d after the reset", edges_to_ready));
    end

    // stimulus helpers
    task automatic wait_for_cycle(input int target, input int limit, output bit reached);
        reached = 1'b0;
        for (int n = 0; n < limit && !reached; n++) begin
            @(reference_updated);
            reached = cycle == target;
        end
    endtask

    // the first rising edge that ends in the DONE cycle or idle
    task automatic wait_for_idle(input int limit, output bit reached);
        reached = 1'b0;
        for (int n = 0; n < limit && !reached; n++) begin
            @(reference_updated);
            reached = cycle == -1 || done_ref;
        end
    endtask

    task automatic wait_for_conversion(input string check, input int limit);
        int ended = conversions_checked;
        for (int n = 0; n <= limit && conversions_checked == ended; n++)
            @(posedge clk) #(2 * CHECK_DELAY);
        checks++;
        if (conversions_checked == ended)
            fail(check, $sformatf("no conversion ended within %0d cycles", limit));
    endtask

    int short_covering = 0;
    int short_covering_began = 0;
    int short_within = 0;

    // a pulse shorter than a cycle that covers the next rising edge or lies between two
    task automatic short_start_pulse(input bit covering);
        longint rise, width;
        int begun;
        @(posedge clk);
        if (covering) begin
            rise  = uniform(2 * GUARD_PS, PERIOD_PS - GUARD_PS);
            width = uniform(PERIOD_PS - rise + GUARD_PS, PERIOD_PS - GUARD_PS);
        end else begin
            rise  = uniform(GUARD_PS, PERIOD_PS - 2 * GUARD_PS);
            width = uniform(1, PERIOD_PS - GUARD_PS - rise);
        end
        begun = conversions_begun;
        wait_ps(rise);
        start = 1'b1;
        wait_ps(width);
        start = 1'b0;
        if (covering) begin
            short_covering++;
            short_covering_began += conversions_begun - begun;
        end else
            short_within++;
    endtask

    task automatic set_start(input logic value, input longint delay_ps);
        wait_ps(clear_of_edges(delay_ps, 0));
        start = value;
    endtask

    // MODE must hold from the launch edge until rise 1, so a change that
    // falls in cycle 0 waits for rise 1
    task automatic set_mode(input int value, input longint delay_ps);
        wait_ps(clear_of_edges(delay_ps, 0));
        if (cycle == 0) begin
            @(reference_updated);
            wait_ps(GUARD_PS);
        end
        mode = 3'(value);
    endtask

    // cfg_we held across some rising edges; the address and data change
    // while it is low, since they must then not matter
    task automatic write_register(input int address, input int value, input int edges);
        wait_ps(clear_of_edges(uniform(GUARD_PS, HALF_PS), 0));
        cfg_addr = 3'(address);
        cfg_data = 8'(value);
        cfg_we = 1'b1;
        repeat (edges) @(posedge clk);
        wait_ps(clear_of_edges(uniform(GUARD_PS, PERIOD_PS - 3 * GUARD_PS), 0));
        cfg_we = 1'b0;
        wait_ps(clear_of_edges(uniform(GUARD_PS, HALF_PS), 0));
        cfg_addr = 3'(uniform(0, 7));
        cfg_data = 8'(uniform(0, 255));
    endtask

    // a configuration with an ascending list of some edges, a resolution
    // nibble of 0 to 15 and junk in the unused registers and bits
    task automatic write_configuration();
        int  edge_count = uniform(0, 7);
        int  values [0:6];
        int  order [0:7];
        int  swap, other;
        bit  repeated;

        // distinct edges, sorted
        for (int k = 0; k < 7; k++)
            values[k] = uniform(0, 255);
        for (int k = 0; k < edge_count; k++)
            do begin
                values[k] = some_code();
                repeated = 1'b0;
                for (int j = 0; j < k; j++)
                    repeated |= values[j] == values[k];
            end while (repeated);
        for (int k = 1; k < edge_count; k++)
            for (int j = k; j > 0 && values[j - 1] > values[j]; j--) begin
                swap = values[j];
                values[j] = values[j - 1];
                values[j - 1] = swap;
            end

        // registers in a random order
        for (int k = 0; k < 8; k++)
            order[k] = k;
        for (int k = 7; k > 0; k--) begin
            other = uniform(0, k);
            swap = order[k];
            order[k] = order[other];
            order[other] = swap;
        end
        for (int k = 0; k < 8; k++)
            if (order[k] == 0)
                write_register(0, uniform(0, 1) << 7 | edge_count << 4 | uniform(0, 15), 1);
            else
                write_register(order[k], values[order[k] - 1], 1);
    endtask

    // one register written with a value that keeps the edge list ascending
    task automatic write_one_register(input int edges);
        int address = uniform(0, 7);
        int count = file_ref[0][6:4];
        int ascending = 0;
        int below, above, value;
        if (address == 0) begin
            while (ascending < 7 && (ascending == 0 || file_ref[ascending + 1] > file_ref[ascending]))
                ascending++;
            value = uniform(0, 1) << 7 | uniform(0, ascending) << 4 | uniform(0, 15);
        end else if (address > count)
            value = uniform(0, 255);
        else begin
            below = address > 1 ? file_ref[address - 1] : -1;
            above = address < count ? file_ref[address + 1] : 256;
            value = above - below > 1 ? uniform(below + 1, above - 1) : file_ref[address];
        end
        write_register(address, value, edges);
    endtask

    // start held high through the level list
    task automatic sweep_levels();
        bit reached;
        level_source = SWEEP;
        set_start(1'b1, uniform(0, 3 * PERIOD_PS));
        for (int n = 0; n < (list_size + 2) * FULL_CYCLES && conversions_begun < list_size; n++)
            @(reference_updated);
        wait_for_cycle(uniform(0, FULL_CYCLES - 1), 2 * FULL_CYCLES, reached);
        set_start(1'b0, uniform(GUARD_PS, PERIOD_PS - GUARD_PS));
        checks++;
        if (conversions_begun < list_size)
            fail("sweep", $sformatf("%0d of %0d conversions began", conversions_begun, list_size));
    endtask

    // conversions in random modes and configurations, back to back or with
    // writes between them, and writes and mode changes during them
    task automatic mode_trials();
        bit reached;
        int begun;
        int action;
        level_source = JUMPS;
        for (int n = 0; n < MODE_CONVERSIONS; n++) begin
            wait_for_idle(2 * LONGEST_CYCLES, reached);
            checks++;
            if (!reached) begin
                fail("mode_trials", "the logic did not return to idle");
                return;
            end
            begun = conversions_begun;

            if (start === 1'b1 && uniform(0, 1)) begin
                // back to back, with one write at the launch edge now and then
                set_mode(uniform(0, 7), uniform(GUARD_PS, HALF_PS));
                if (uniform(0, 2) == 0)
                    write_one_register(1);
            end else begin
                set_start(1'b0, uniform(GUARD_PS, PERIOD_PS - 2 * GUARD_PS));
                wait_for_cycle(-1, 2 * LONGEST_CYCLES, reached);
                case (uniform(0, 5))
                    0: write_configuration();
                    1, 2: repeat (uniform(1, 3)) write_one_register(uniform(1, 2));
                    default: repeat (uniform(0, 2)) @(posedge clk);
                endcase
                set_mode(uniform(0, 7), uniform(GUARD_PS, PERIOD_PS));
                if (uniform(0, 2) == 0)
                    short_start_pulse(1'b1);
                else
                    set_start(1'b1, uniform(GUARD_PS, PERIOD_PS));
            end

            // the conversion itself; writes and mode changes after rise 1 must not matter
            for (int k = 0; k < 2 * LONGEST_CYCLES && conversions_begun == begun; k++)
                @(reference_updated);
            // the shortest search ends at rise 4, so a write from cycle 1
            // across three rising edges stays inside it
            wait_for_cycle(1, 2, reached);
            action = reached ? uniform(0, 39) : -1;
            if (action == 0)
                power_down_at_random();
            else if (action >= 1 && action <= 10)
                write_register(uniform(0, 7), uniform(0, 255), uniform(1, 3));
            else if (action >= 11 && action <= 20)
                set_mode(uniform(0, 7), uniform(GUARD_PS, 4 * PERIOD_PS));
        end
        set_start(1'b0, uniform(GUARD_PS, PERIOD_PS));
    endtask

    // conversions that random codes seldom give: bins whose bracket's low end
    // lies beyond the step limit from the last trial, so that the plates stay
    // on it, one list in each half, and a last code at the low end of either
    // half, which the search steps up from at once
    task automatic directed_conversions();
        bit reached;
        int edges [0:1][0:6] = '{'{37, 42, 54, 106, 116, 146, 248}, '{85, 141, 172, 189, 210, 229, 0}};
        int counts [0:1] = '{7, 6};
        int bin_codes [0:1] = '{93, 189};
        int last_codes [0:1] = '{MID_SCALE, 0};
        int codes [0:1] = '{200, 50};
        for (int n = 0; n < 2; n++) begin
            set_start(1'b0, uniform(GUARD_PS, PERIOD_PS));
            wait_for_cycle(-1, 2 * LONGEST_CYCLES, reached);
            write_register(0, counts[n] << 4 | 8, 1);
            for (int k = 0; k < 7; k++)
                write_register(k + 1, edges[n][k], 1);
            set_mode(BINS, uniform(GUARD_PS, PERIOD_PS));
            queue_code(bin_codes[n]);
            short_start_pulse(1'b1);
            wait_for_conversion("directed_bins", 2 * LONGEST_CYCLES);
        end
        for (int n = 0; n < 2; n++) begin
            set_mode(FULL, uniform(GUARD_PS, PERIOD_PS));
            queue_code(last_codes[n]);
            short_start_pulse(1'b1);
            wait_for_conversion("directed_last", 2 * LONGEST_CYCLES);
            set_mode(LAST, uniform(GUARD_PS, PERIOD_PS));
            queue_code(codes[n]);
            short_start_pulse(1'b1);
            wait_for_conversion("directed_last", 2 * LONGEST_CYCLES);
        end
    endtask

    // start raised and dropped at random phases, in random modes
    task automatic random_start();
        for (int n = 0; n < RANDOM_START_EVENTS; n++)
            case (uniform(0, 5))
                0: short_start_pulse(1'b0);
                1, 2: short_start_pulse(1'b1);
                3: begin
                    set_start(1'b1, uniform(0, PERIOD_PS));
                    set_start(1'b0, uniform(1, 40 * PERIOD_PS));
                end
                4: set_mode(uniform(0, 7), uniform(0, 10 * PERIOD_PS));
                default: set_start(1'b0, uniform(0, 30 * PERIOD_PS));
            endcase
    endtask

    // pd raised at a random phase of one cycle, drawn so that the reset also
    // falls inside that cycle
    task automatic power_down_now(input bit restart);
        wait_ps(clear_of_edges(uniform(GUARD_PS, PERIOD_PS - ASSERT_PS - GUARD_PS), ASSERT_PS));
        pd = 1'b1;
        @(negedge rst_n);
        if (restart)
            start = 1'b0;
        wait_ps(clear_of_edges(uniform(1_000_000, 2_500_000), RELEASE_PS));
        pd = 1'b0;
        @(posedge rst_n);
        if (restart)
            set_start(1'b1, 2_000_000 - RELEASE_PS + uniform(0, PERIOD_PS));
    endtask

    task automatic power_down_in_cycle(input int target, input bit restart);
        bit reached;
        if (start !== 1'b1)
            set_start(1'b1, uniform(0, PERIOD_PS));
        wait_for_cycle(target, 3 * FULL_CYCLES, reached);
        checks++;
        if (!reached) begin
            fail("pd_cycle", $sformatf("cycle %0d not reached", target));
            return;
        end
        power_down_now(restart);
        wait_for_conversion("pd_recovery", 4 * FULL_CYCLES);
    endtask

    task automatic power_down_at_random();
        repeat (uniform(0, LONGEST_CYCLES)) @(posedge clk);
        power_down_now(1'b0);
        // pd leaves no last code, so a last-code conversion next is a full search
        if (uniform(0, 1))
            set_mode(LAST, uniform(GUARD_PS, PERIOD_PS));
    endtask

    // pd in one cycle of a last-code search of 15 decisions, with a full
    // conversion before it to set the last code
    task automatic power_down_in_long_search(input int target);
        bit reached;
        int begun;
        if (start !== 1'b0)
            set_start(1'b0, uniform(GUARD_PS, PERIOD_PS));
        wait_for_cycle(-1, 2 * LONGEST_CYCLES, reached);
        plan_search(LAST, LONG_CODE, LONG_LAST);
        checks++;
        if (plan_size != LONGEST_SEARCH) begin
            fail("pd_long_search", $sformatf("code %0d from last code %0d takes %0d trials, not %0d",
                                             LONG_CODE, LONG_LAST, plan_size, LONGEST_SEARCH));
            return;
        end
        queue_code(LONG_LAST);
        queue_code(LONG_CODE);
        set_mode(FULL, uniform(GUARD_PS, PERIOD_PS));
        begun = conversions_begun;
        set_start(1'b1, uniform(GUARD_PS, PERIOD_PS));
        wait_for_cycle(1, 3, reached);
        set_mode(LAST, uniform(GUARD_PS, 10 * PERIOD_PS));
        reached = 1'b0;
        for (int n = 0; n < 4 * LONGEST_CYCLES && !reached; n++) begin
            @(reference_updated);
            reached = conversions_begun == begun + 2 && cycle == target;
        end
        checks++;
        if (!reached || (target >= 1 && mode_ref != LAST) || (target >= 2 && last_used != LONG_LAST)) begin
            fail("pd_long_search", $sformatf("cycle %0d of the long search not reached", target));
            return;
        end
        long_pd_cycles[target]++;
        power_down_now(1'b1);
        wait_for_conversion("pd_long_recovery", 2 * LONGEST_CYCLES);
        set_start(1'b0, uniform(GUARD_PS, PERIOD_PS));
        queue_size = 0;
    endtask

    // a sequencer state deposited from here with start low must return to idle
    // and leave the logic ready for a correct conversion
    task automatic forced_state(input logic launch_value, input logic [4:0] count_value);
        bit reached;
        int edges;
        int limit = count_value > 5'(LAST_DECIDING) ? 1 : LONGEST_CYCLES;
        bit idle = 1'b0;
        if (start !== 1'b0)
            set_start(1'b0, uniform(0, PERIOD_PS));
        wait_for_cycle(-1, 2 * LONGEST_CYCLES, reached);
        checking = 1'b0;

        wait_ps(clear_of_edges(uniform(GUARD_PS, PERIOD_PS - GUARD_PS), 0));
        logic_core.launch = launch_value;
        logic_core.count = count_value;
        ckc_rises = 0;

        for (edges = 1; edges <= LONGEST_CYCLES + 2 && !idle; edges++) begin
            @(posedge clk);
            #(CHECK_DELAY);
            idle = track === 1'b0 && sample === 1'b0 && ckc === 1'b0 && done === 1'b0
                && logic_core.count === 5'd0 && logic_core.launch === 1'b0 && ckc_rises == 0;
            ckc_rises = 0;
        end
        edges--;
        checks++;
        if (!idle || edges > limit)
            fail("forced_state", $sformatf("launch %b count %0d: %s after %0d edges (limit %0d), track %b sample %b ckc %b done %b count %0d launch %b",
                                           launch_value, count_value, idle ? "idle" : "not idle", edges, limit,
                                           track, sample, ckc, done, logic_core.count, logic_core.launch));

        // held idle for two more edges
        for (int n = 0; n < 2; n++) begin
            @(posedge clk);
            #(CHECK_DELAY);
            checks++;
            if (track !== 1'b0 || sample !== 1'b0 || done !== 1'b0 || logic_core.count !== 5'd0
                || logic_core.launch !== 1'b0 || ckc_rises != 0)
                fail("forced_state_idle", $sformatf("launch %b count %0d: left idle, track %b sample %b done %b count %0d launch %b",
                                                    launch_value, count_value, track, sample, done,
                                                    logic_core.count, logic_core.launch));
            ckc_rises = 0;
        end

        // take the reference up again from the state reached. a forced search
        // can end in the full or last-code mode and so set the last code,
        // which only a full conversion makes known again
        cycle = -1;
        done_ref = 1'b0;
        code_ref = d;
        dout_ref = dout;
        level_known = 1'b0;
        last_known = 1'b0;
        checking = 1'b1;
        short_start_pulse(1'b1);
        wait_for_conversion("forced_state_conversion", 2 * LONGEST_CYCLES);
        last_known = 1'b1;
    endtask

    task automatic show_coverage();
        string modes = "", lengths = "", resolutions = "";
        for (int k = 0; k < 8; k++) begin
            modes = {modes, $sformatf(" %0d", mode_counts[k])};
            lengths = {lengths, $sformatf(" %0d", edge_counts[k])};
        end
        for (int k = 0; k < 16; k++)
            resolutions = {resolutions, $sformatf(" %0d", resolution_counts[k])};
        $display("modes: conversions by mode%s; bins by list length%s; resolution by nibble%s",
                 modes, lengths, resolutions);
    endtask

    // every mode, resolution, list length, write case and last-code case must have been met
    task automatic check_coverage();
        string missing = "";
        for (int k = 0; k < 8; k++) begin
            if (mode_counts[k] == 0)
                missing = {missing, $sformatf(" mode %0d", k)};
            if (edge_counts[k] == 0)
                missing = {missing, $sformatf(" bins of %0d edges", k)};
        end
        for (int k = 0; k < 16; k++)
            if (resolution_counts[k] == 0)
                missing = {missing, $sformatf(" resolution %0d", k)};
        for (int k = 0; k < LONGEST_CYCLES; k++)
            if (long_pd_cycles[k] == 0)
                missing = {missing, $sformatf(" pd in cycle %0d of the long search", k)};
        if (writes_ignored == 0)
            missing = {missing, " writes during a conversion"};
        if (writes_at_launch == 0)
            missing = {missing, " writes at a launch edge"};
        if (last_inside == 0 || last_outside == 0 || last_at_low == 0 || last_after_pd == 0)
            missing = {missing, " last code in and out of the input's half, at its low end and after pd"};
        if (plates_held == 0)
            missing = {missing, " plates held on the last trial"};
        if (longest_search != LONGEST_SEARCH)
            missing = {missing, $sformatf(" a search of %0d trials", LONGEST_SEARCH)};
        checks++;
        if (missing != "")
            fail("coverage", {"not met:", missing});
    endtask

    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        $display("FAIL watchdog at %0.3f ns: the testbench ran %0d cycles", $realtime, WATCHDOG_CYCLES);
        $finish;
    end

    initial begin
        if (!$value$plusargs("stimulus_seed=%d", stimulus_seed))
            $fatal(1, "sar_ctrl_tb: +stimulus_seed missing");

        // the front end reads its plusargs at time 0
        #1;
        build_levels();
        reset_file();
        wait (rst_n === 1'b0);
        checking = 1'b1;

        // power-up with pd high
        wait_ps(clear_of_edges(uniform(1_000_000, 2_000_000), RELEASE_PS));
        pd = 1'b0;

        sweep_levels();
        $display("sweep: %0d conversions checked, %0d levels", conversions_checked, list_size);

        mode_trials();
        directed_conversions();
        $display("modes: %0d conversions checked, %0d writes taken, %0d at a launch edge, %0d ignored during a conversion",
                 conversions_checked, writes_taken, writes_at_launch, writes_ignored);
        show_coverage();

        level_source = JUMPS;
        random_start();
        $display("random start: %0d conversions checked, short pulses %0d covering an edge (%0d began a conversion), %0d between edges",
                 conversions_checked, short_covering, short_covering_began, short_within);

        set_start(1'b0, uniform(0, PERIOD_PS));
        set_mode(FULL, uniform(0, PERIOD_PS));
        for (int target = 0; target < FULL_CYCLES; target++)
            for (int repeat_index = 0; repeat_index < PD_REPEATS; repeat_index++)
                power_down_in_cycle(target, repeat_index == PD_REPEATS - 1);
        for (int target = 0; target < LONGEST_CYCLES; target++)
            for (int repeat_index = 0; repeat_index < LONG_PD_REPEATS; repeat_index++)
                power_down_in_long_search(target);
        $display("power-down: %0d conversions checked", conversions_checked);

        set_mode(FULL, uniform(0, PERIOD_PS));
        for (int launch_value = 0; launch_value < 2; launch_value++)
            for (int count_value = 0; count_value < 32; count_value++)
                forced_state(1'(launch_value), 5'(count_value));
        $display("forced states: %0d conversions checked", conversions_checked);

        set_start(1'b0, uniform(0, PERIOD_PS));
        repeat (2 * LONGEST_CYCLES) @(posedge clk);
        #(2 * CHECK_DELAY);
        check_coverage();
        $display("last code: %0d searches from inside the input's half, %0d from its low end, %0d from outside, %0d after pd; longest search %0d trials; plates held on the last trial %0d times",
                 last_inside, last_at_low, last_outside, last_after_pd, longest_search, plates_held);

        $display("conversions = %0d", conversions_checked);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("sar_ctrl_tb finished");
        $finish;
    end

endmodule
