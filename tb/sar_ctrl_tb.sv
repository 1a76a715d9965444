`timescale 1ns/1ps

module sar_ctrl_tb;

    // clock, 1.2 MHz on a 1 ps grid
    localparam longint HALF_PS   = 416_667;
    localparam longint PERIOD_PS = 2 * HALF_PS;
    localparam real    HALF      = HALF_PS / 1000.0;

    // pwrsw reset timing, the bounds of the power-down sequence
    localparam longint ASSERT_PS  = 80_000;
    localparam longint RELEASE_PS = 150_000;

    // start and rst_n change at least this far from a rising clk edge, because
    // a zero-delay simulation resolves a tie in arbitrary order
    localparam longint GUARD_PS    = 5_000;
    localparam real    CHECK_DELAY = 1.0;

    localparam int CONVERSION_CYCLES   = 12;
    localparam int TRIM_SAMPLED        = 21;
    localparam int TRIM_COUNT          = 7;
    localparam int LIST_MAX            = 2048;
    localparam int RANDOM_START_EVENTS = 400;
    localparam int PD_REPEATS          = 3;
    localparam int WATCHDOG_CYCLES     = 100_000;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       pd = 1'b1;
    logic       rst_n;
    logic       track, sample, ckc, dec, done, ready;
    logic [7:0] d, dout;
    logic [4:0] trim = 5'(TRIM_SAMPLED);

    sar_ctrl logic_core (
        .clk, .start, .rst_n, .dec,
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

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
    endtask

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

    task automatic add_level(input real level, input int trim_code, input int code);
        real lsb = front_end.vdd / 256.0;
        logic [7:0] centre, low, high;
        centre = front_end.expected_code(level, 5'(trim_code));
        low    = front_end.expected_code(level - 0.4 * lsb, 5'(trim_code));
        high   = front_end.expected_code(level + 0.4 * lsb, 5'(trim_code));
        checks++;
        if (centre !== 8'(code) || low !== 8'(code) || high !== 8'(code))
            fail("bin_centre", $sformatf("level %0.6f V, trim %0d: model gives %0d, %0d, %0d at -0.4, 0, +0.4 LSB, expected %0d",
                                         level, trim_code, low, centre, high, code));
        level_list[list_size] = level;
        trim_list[list_size] = trim_code;
        list_size++;
    endtask

    // bin centres of every code that lies inside the supply, visited in a
    // scattered order so that consecutive levels are far apart
    task automatic build_levels();
        real lsb = front_end.vdd / 256.0;
        real shift, level;
        int  code;
        trim_codes = '{21, 0, 8, 20, 22, 16, 31};
        for (int t = 0; t < TRIM_COUNT; t++) begin
            shift = (trim_codes[t] - TRIM_SAMPLED) / 2.0;
            // the ends are clear of every transition only within one step of the sampled code
            if (trim_codes[t] >= TRIM_SAMPLED - 1 && trim_codes[t] <= TRIM_SAMPLED + 1) begin
                add_level(0.0, trim_codes[t], 0);
                add_level(front_end.vdd, trim_codes[t], 255);
            end
            for (int j = 0; j < 256; j++) begin
                code = (j * 101) % 256;
                level = (code + 0.5 + shift) * lsb;
                if (level >= 0.0 && level <= front_end.vdd * (1.0 + 1e-9))
                    add_level(level, trim_codes[t], code);
            end
        end
    endtask

    // cycle-level reference
    // cycle is -1 when idle and 0 to 11 during a conversion
    int         cycle = -1;
    int         cycle_ended = -1;
    int         edges_after_release = 0;
    logic       ready_ref = 1'b0;
    logic [7:0] code_ref = 8'd0;
    logic [7:0] dout_ref = 8'd0;
    int         ckc_rises = 0;
    int         ckc_rises_ended = 0;
    int         conversions_begun = 0;
    int         conversions_checked = 0;
    int         next_level = 0;
    real        level_sampled;
    int         trim_sampled;
    bit         level_known = 1'b0;
    event       reference_updated;

    always @(posedge ckc)
        ckc_rises++;

    always @(negedge rst_n) begin
        cycle = -1;
        edges_after_release = 0;
        ready_ref = 1'b0;
        code_ref = 8'd0;
        dout_ref = 8'd0;
        ckc_rises = 0;
        level_known = 1'b0;
    end

    always @(posedge clk) begin : reference
        logic ready_before;
        cycle_ended = cycle;
        ckc_rises_ended = ckc_rises;
        ckc_rises = 0;
        if (rst_n === 1'b1) begin
            ready_before = ready_ref;
            if (edges_after_release < 2)
                edges_after_release++;
            ready_ref = edges_after_release >= 2;

            if (cycle >= 0 && cycle < CONVERSION_CYCLES - 1)
                cycle++;
            else if (start && ready_before)
                cycle = 0;
            else
                cycle = -1;

            if (cycle == 0) begin
                conversions_begun++;
                front_end.vin = level_list[next_level % list_size];
                trim = 5'(trim_list[next_level % list_size]);
                next_level++;
            end
            if (cycle == 2) begin
                code_ref = 8'b1000_0000;
                level_sampled = front_end.vin;
                trim_sampled = trim;
                level_known = 1'b1;
            end
            if (cycle >= 4) begin
                code_ref[11 - cycle] = dec;
                if (cycle <= 10)
                    code_ref[10 - cycle] = 1'b1;
            end
            if (cycle == 11)
                dout_ref = code_ref;
        end
        -> reference_updated;
    end

    // checks
    task automatic expect_bit(input string name, input logic value, input logic expected);
        checks++;
        if (value !== expected)
            fail(name, $sformatf("got %b, expected %b, cycle %0d", value, expected, cycle));
    endtask

    task automatic expect_byte(input string name, input logic [7:0] value, input logic [7:0] expected);
        checks++;
        if (value !== expected)
            fail(name, $sformatf("got %b, expected %b, cycle %0d", value, expected, cycle));
    endtask

    task automatic check_edge();
        logic [7:0] code;
        expect_bit("track", track, cycle >= 0 && cycle <= 2);
        expect_bit("sample", sample, cycle >= 2 && cycle <= 10);
        expect_bit("done", done, cycle == 11);
        expect_bit("ready", ready, ready_ref);
        expect_bit("ckc", ckc, 1'b0);
        expect_byte("d", d, code_ref);
        expect_byte("dout", dout, dout_ref);
        checks++;
        if (ckc_rises_ended != (cycle_ended >= 3 && cycle_ended <= 10))
            fail("ckc_pulses", $sformatf("%0d rises of ckc in cycle %0d", ckc_rises_ended, cycle_ended));
        if (cycle == 11 && level_known) begin
            code = front_end.expected_code(level_sampled, 5'(trim_sampled));
            checks++;
            conversions_checked++;
            if (dout !== code)
                fail("conversion", $sformatf("level %0.6f V, trim %0d: dout %0d, model %0d",
                                             level_sampled, trim_sampled, dout, code));
        end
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
            expect_bit("ckc", ckc, rst_n === 1'b1 && cycle >= 3 && cycle <= 10);
    end

    always @(negedge rst_n) if (checking) begin
        #(CHECK_DELAY);
        check_reset_values();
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

    // start held high through the level list
    task automatic sweep_levels();
        bit reached;
        set_start(1'b1, uniform(0, 3 * PERIOD_PS));
        for (int n = 0; n < (list_size + 2) * CONVERSION_CYCLES && conversions_begun < list_size; n++)
            @(reference_updated);
        wait_for_cycle(uniform(0, CONVERSION_CYCLES - 1), 2 * CONVERSION_CYCLES, reached);
        set_start(1'b0, uniform(GUARD_PS, PERIOD_PS - GUARD_PS));
        checks++;
        if (conversions_begun < list_size)
            fail("sweep", $sformatf("%0d of %0d conversions began", conversions_begun, list_size));
    endtask

    // start raised and dropped at random phases
    task automatic random_start();
        for (int n = 0; n < RANDOM_START_EVENTS; n++)
            case (uniform(0, 4))
                0: short_start_pulse(1'b0);
                1, 2: short_start_pulse(1'b1);
                3: begin
                    set_start(1'b1, uniform(0, PERIOD_PS));
                    set_start(1'b0, uniform(1, 40 * PERIOD_PS));
                end
                default: set_start(1'b0, uniform(0, 30 * PERIOD_PS));
            endcase
    endtask

    // pd raised at a random phase of one cycle, drawn so that the reset also
    // falls inside that cycle
    task automatic power_down_in_cycle(input int target, input bit restart);
        bit reached;
        if (start !== 1'b1)
            set_start(1'b1, uniform(0, PERIOD_PS));
        wait_for_cycle(target, 3 * CONVERSION_CYCLES, reached);
        checks++;
        if (!reached) begin
            fail("pd_cycle", $sformatf("cycle %0d not reached", target));
            return;
        end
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
        wait_for_conversion("pd_recovery", 4 * CONVERSION_CYCLES);
    endtask

    // a sequencer state deposited from here with start low must return to idle
    // and leave the logic ready for a correct conversion
    task automatic forced_state(input logic launch_value, input logic [3:0] count_value);
        bit reached;
        int edges;
        int limit = count_value >= 4'd12 ? 1 : CONVERSION_CYCLES;
        bit idle = 1'b0;
        if (start !== 1'b0)
            set_start(1'b0, uniform(0, PERIOD_PS));
        wait_for_cycle(-1, 2 * CONVERSION_CYCLES, reached);
        checking = 1'b0;

        wait_ps(clear_of_edges(uniform(GUARD_PS, PERIOD_PS - GUARD_PS), 0));
        logic_core.launch = launch_value;
        logic_core.count = count_value;
        ckc_rises = 0;

        for (edges = 1; edges <= CONVERSION_CYCLES + 2 && !idle; edges++) begin
            @(posedge clk);
            #(CHECK_DELAY);
            idle = track === 1'b0 && sample === 1'b0 && ckc === 1'b0 && done === 1'b0
                && logic_core.count === 4'd0 && logic_core.launch === 1'b0 && ckc_rises == 0;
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
            if (track !== 1'b0 || sample !== 1'b0 || done !== 1'b0 || logic_core.count !== 4'd0
                || logic_core.launch !== 1'b0 || ckc_rises != 0)
                fail("forced_state_idle", $sformatf("launch %b count %0d: left idle, track %b sample %b done %b count %0d launch %b",
                                                    launch_value, count_value, track, sample, done,
                                                    logic_core.count, logic_core.launch));
            ckc_rises = 0;
        end

        // take the reference up again from the state reached
        cycle = -1;
        code_ref = d;
        dout_ref = dout;
        level_known = 1'b0;
        checking = 1'b1;
        short_start_pulse(1'b1);
        wait_for_conversion("forced_state_conversion", 2 * CONVERSION_CYCLES);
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
        wait (rst_n === 1'b0);
        checking = 1'b1;

        // power-up with pd high
        wait_ps(clear_of_edges(uniform(1_000_000, 2_000_000), RELEASE_PS));
        pd = 1'b0;

        sweep_levels();
        $display("sweep: %0d conversions checked, %0d levels", conversions_checked, list_size);

        random_start();
        $display("random start: %0d conversions checked, short pulses %0d covering an edge (%0d began a conversion), %0d between edges",
                 conversions_checked, short_covering, short_covering_began, short_within);

        for (int target = 0; target < CONVERSION_CYCLES; target++)
            for (int repeat_index = 0; repeat_index < PD_REPEATS; repeat_index++)
                power_down_in_cycle(target, repeat_index == PD_REPEATS - 1);
        $display("power-down: %0d conversions checked", conversions_checked);

        for (int launch_value = 0; launch_value < 2; launch_value++)
            for (int count_value = 0; count_value < 16; count_value++)
                forced_state(1'(launch_value), 4'(count_value));
        $display("forced states: %0d conversions checked", conversions_checked);

        set_start(1'b0, uniform(0, PERIOD_PS));
        repeat (2 * CONVERSION_CYCLES) @(posedge clk);
        #(2 * CHECK_DELAY);

        $display("conversions = %0d", conversions_checked);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("sar_ctrl_tb finished");
        $finish;
    end

endmodule
