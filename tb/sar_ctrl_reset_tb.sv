`timescale 1ns/1ps

module sar_ctrl_reset_tb;

    localparam real HALF       = 416.667;
    localparam real PERIOD     = 2.0 * HALF;
    localparam real CHECK_DELAY = 1.0;
    localparam int  SCENARIOS  = 3;
    localparam int  LEVELS     = 3;
    localparam int  INSTANCES  = SCENARIOS * LEVELS;
    localparam int  WIDTH      = 21;
    localparam int  CYCLES_AFTER_RELEASE = 4;
    localparam int  CONVERSION_CYCLES    = 24;
    localparam int  TRIALS_MAX           = 16;

    // scenario 0 keeps clk running through the reset, 1 and 2 stop it low and
    // high. each scenario holds mode and the register file's inputs at 0, 1
    // and X (instance scenario * LEVELS + level)
    logic [SCENARIOS-1:0]         clk = 3'b100;
    logic [SCENARIOS-1:0]         rst_n = '1;
    logic [SCENARIOS-1:0]         clock_on = 3'b001;
    logic                         start_low = 1'b0;
    logic [2:0]                   mode_low = 3'd0;
    logic [INSTANCES-1:0]         dec = '0;
    wire  [INSTANCES*WIDTH-1:0]   pins;
    logic [INSTANCES*WIDTH-1:0]   unknown_seen = '0;

    string scenario_name [0:SCENARIOS-1];
    string level_name [0:LEVELS-1];
    string pin_name [0:WIDTH-1];

    // ideal comparator of the instances with their inputs low
    int input_code = 0;
    int trials [0:INSTANCES-1][0:TRIALS_MAX-1];
    int trial_count [0:INSTANCES-1];
    int done_count [0:INSTANCES-1];

    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        for (genvar v = 0; v < LEVELS; v++) begin : level
            localparam int I = s * LEVELS + v;

            logic       start;
            logic [2:0] mode;
            logic       cfg_we;
            logic [2:0] cfg_addr;
            logic [7:0] cfg_data;

            if (v == 0) begin : low
                assign start    = start_low;
                assign mode     = mode_low;
                assign cfg_we   = 1'b0;
                assign cfg_addr = 3'd0;
                assign cfg_data = 8'd0;
            end else if (v == 1) begin : high
                assign start    = 1'b0;
                assign mode     = 3'b111;
                assign cfg_we   = 1'b1;
                assign cfg_addr = 3'b111;
                assign cfg_data = 8'hff;
            end else begin : unknown
                assign start    = 1'b0;
                assign mode     = 3'bxxx;
                assign cfg_we   = 1'bx;
                assign cfg_addr = 3'bxxx;
                assign cfg_data = 8'hxx;
            end

            sar_ctrl logic_core (
                .clk      (clk[s]),
                .start    (start),
                .rst_n    (rst_n[s]),
                .dec      (dec[I]),
                .mode     (mode),
                .cfg_we   (cfg_we),
                .cfg_addr (cfg_addr),
                .cfg_data (cfg_data),
                .track    (pins[I * WIDTH + 20]),
                .sample   (pins[I * WIDTH + 19]),
                .ckc      (pins[I * WIDTH + 18]),
                .d        (pins[I * WIDTH + 10 +: 8]),
                .dout     (pins[I * WIDTH + 2 +: 8]),
                .done     (pins[I * WIDTH + 1]),
                .ready    (pins[I * WIDTH])
            );

            if (v == 0) begin : comparator
                always @(posedge pins[I * WIDTH + 18]) begin
                    if (trial_count[I] < TRIALS_MAX)
                        trials[I][trial_count[I]] = pins[I * WIDTH + 10 +: 8];
                    trial_count[I]++;
                    dec[I] = input_code >= pins[I * WIDTH + 10 +: 8];
                end

                always @(posedge pins[I * WIDTH + 1])
                    done_count[I]++;
            end
        end

        always #(HALF) if (clock_on[s]) clk[s] = ~clk[s];
    end

    int checks = 0;
    int failures = 0;

    // every output bit of every instance, once per check
    task automatic check_outputs(input string when, input int first_level, input int last_level);
        int index;
        for (int s = 0; s < SCENARIOS; s++)
            for (int v = first_level; v <= last_level; v++)
                for (int k = 0; k < WIDTH; k++) begin
                    index = (s * LEVELS + v) * WIDTH + k;
                    checks++;
                    if (pins[index] !== 1'b0 && pins[index] !== 1'b1) begin
                        if (!unknown_seen[index])
                            $display("UNKNOWN %s, clk %s, inputs %s, %s at %0.3f ns: %b",
                                     pin_name[k], scenario_name[s], level_name[v], when, $realtime, pins[index]);
                        unknown_seen[index] = 1'b1;
                    end
                end
    endtask

    // one conversion in the instances with their inputs low, which have kept
    // the register file's reset values (resolution 8, threshold 128, no
    // edges) and hold no last code
    // the expected trials are packed first trial first, one a byte
    task automatic convert(input int mode_value, input int code, input int size, input logic [63:0] expected,
                           input int result);
        int    index;
        string seen;
        logic [7:0] trial;
        mode_low = 3'(mode_value);
        input_code = code;
        for (int s = 0; s < SCENARIOS; s++) begin
            trial_count[s * LEVELS] = 0;
            done_count[s * LEVELS] = 0;
        end

        // a pulse of one period, a quarter period clear of every edge
        @(posedge clk[0]);
        #(HALF / 2.0);
        start_low = 1'b1;
        #(PERIOD);
        start_low = 1'b0;

        repeat (CONVERSION_CYCLES) begin
            @(posedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("in a conversion after the reset", 0, 0);
            @(negedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("in a conversion after the reset", 0, 0);
        end

        for (int s = 0; s < SCENARIOS; s++) begin
            index = s * LEVELS;
            seen = "";
            for (int k = 0; k < trial_count[index] && k < TRIALS_MAX; k++)
                seen = {seen, $sformatf(" %0d", trials[index][k])};
            checks++;
            if (trial_count[index] != size || done_count[index] != 1
                || pins[index * WIDTH + 2 +: 8] !== 8'(result)) begin
                failures++;
                $display("FAIL mode %0d, code %0d, clk %s: trials%s, dout %b, %0d done pulses; expected %0d trials, dout %0d",
                         mode_value, code, scenario_name[s], seen, pins[index * WIDTH + 2 +: 8],
                         done_count[index], size, result);
            end else
                for (int k = 0; k < size; k++) begin
                    trial = expected[63 - 8 * k -: 8];
                    checks++;
                    if (trials[index][k] != trial) begin
                        failures++;
                        $display("FAIL mode %0d, code %0d, clk %s: trial %0d is %0d, expected %0d",
                                 mode_value, code, scenario_name[s], k + 1, trials[index][k], trial);
                    end
                end
        end
    endtask

    initial begin
        scenario_name = '{"running", "stopped low", "stopped high"};
        level_name = '{"low", "high", "unknown"};
        pin_name[20] = "track";
        pin_name[19] = "sample";
        pin_name[18] = "ckc";
        for (int k = 0; k < 8; k++) begin
            pin_name[10 + k] = $sformatf("d[%0d]", k);
            pin_name[2 + k] = $sformatf("dout[%0d]", k);
        end
        pin_name[1] = "done";
        pin_name[0] = "ready";

        // every register starts unknown, and the running clock sees three edges first
        #(3 * PERIOD + 100.0);

        // reset asserted in the low half of the running clock
        rst_n = '0;
        #(CHECK_DELAY);
        check_outputs("as the reset falls", 0, LEVELS - 1);
        repeat (3) begin
            @(posedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("in reset", 0, LEVELS - 1);
        end
        #(HALF);
        check_outputs("in reset", 0, LEVELS - 1);

        // released in the low half, with the stopped clocks still stopped
        #(100.0);
        rst_n = '1;

        #(CHECK_DELAY);
        check_outputs("after the release, before clk runs", 0, LEVELS - 1);
        #(PERIOD);
        clock_on = '1;

        repeat (CYCLES_AFTER_RELEASE) begin
            @(posedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("after the release", 0, LEVELS - 1);
            @(negedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("after the release", 0, LEVELS - 1);
        end

        // the last-code search first, before a full search sets a last code
        convert(4, 100, 8, {8'd128, 8'd64, 8'd96, 8'd112, 8'd104, 8'd100, 8'd102, 8'd101}, 100);
        convert(0, 200, 8, {8'd128, 8'd192, 8'd224, 8'd208, 8'd200, 8'd204, 8'd202, 8'd201}, 200);
        convert(1, 100, 8, {8'd128, 8'd64, 8'd96, 8'd112, 8'd104, 8'd100, 8'd102, 8'd101}, 100);
        convert(2, 100, 1, {8'd128, 56'd0}, 0);
        convert(2, 200, 1, {8'd128, 56'd0}, 1);
        convert(3, 200, 1, {8'd128, 56'd0}, 0);
        convert(7, 100, 8, {8'd128, 8'd64, 8'd96, 8'd112, 8'd104, 8'd100, 8'd102, 8'd101}, 100);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("failures = %0d", failures);
        $display("sar_ctrl_reset_tb finished");
        $finish;
    end

endmodule
