`timescale 1ns/1ps

module sar_ctrl_reset_tb;

    localparam real HALF       = 416.667;
    localparam real PERIOD     = 2.0 * HALF;
    localparam real CHECK_DELAY = 1.0;
    localparam int  SCENARIOS  = 3;
    localparam int  WIDTH      = 21;
    localparam int  CYCLES_AFTER_RELEASE = 4;

    // scenario 0 keeps clk running through the reset, 1 and 2 stop it low and high
    logic [SCENARIOS-1:0]         clk = 3'b100;
    logic [SCENARIOS-1:0]         rst_n = '1;
    logic [SCENARIOS-1:0]         clock_on = 3'b001;
    logic                         start = 1'b0;
    logic                         dec = 1'b0;
    wire  [SCENARIOS*WIDTH-1:0]   pins;
    logic [SCENARIOS*WIDTH-1:0]   unknown_seen = '0;

    string scenario_name [0:SCENARIOS-1];
    string pin_name [0:WIDTH-1];

    for (genvar s = 0; s < SCENARIOS; s++) begin : scenario
        sar_ctrl logic_core (
            .clk    (clk[s]),
            .start  (start),
            .rst_n  (rst_n[s]),
            .dec    (dec),
            .track  (pins[s * WIDTH + 20]),
            .sample (pins[s * WIDTH + 19]),
            .ckc    (pins[s * WIDTH + 18]),
            .d      (pins[s * WIDTH + 10 +: 8]),
            .dout   (pins[s * WIDTH + 2 +: 8]),
            .done   (pins[s * WIDTH + 1]),
            .ready  (pins[s * WIDTH])
        );

        always #(HALF) if (clock_on[s]) clk[s] = ~clk[s];
    end

    int checks = 0;

    // every output bit of every scenario, once per check
    task automatic check_outputs(input string when);
        int index;
        for (int s = 0; s < SCENARIOS; s++)
            for (int k = 0; k < WIDTH; k++) begin
                index = s * WIDTH + k;
                checks++;
                if (pins[index] !== 1'b0 && pins[index] !== 1'b1) begin
                    if (!unknown_seen[index])
                        $display("UNKNOWN %s, clk %s, %s at %0.3f ns: %b",
                                 pin_name[k], scenario_name[s], when, $realtime, pins[index]);
                    unknown_seen[index] = 1'b1;
                end
            end
    endtask

    initial begin
        scenario_name = '{"running", "stopped low", "stopped high"};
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
        check_outputs("as the reset falls");
        repeat (3) begin
            @(posedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("in reset");
        end
        #(HALF);
        check_outputs("in reset");

        // released in the low half, with the stopped clocks still stopped
        #(100.0);
        rst_n = '1;

        #(CHECK_DELAY);
        check_outputs("after the release, before clk runs");
        #(PERIOD);
        clock_on = '1;

        repeat (CYCLES_AFTER_RELEASE) begin
            @(posedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("after the release");
            @(negedge clk[0]);
            #(CHECK_DELAY);
            check_outputs("after the release");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("sar_ctrl_reset_tb finished");
        $finish;
    end

endmodule
