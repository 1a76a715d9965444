`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       start,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [2:0] mode,
    input  logic       cfg_we,
    input  logic [2:0] cfg_addr,
    input  logic [7:0] cfg_data,
    output logic       track,
    output logic       sample,
    output logic       ckc,
    output logic [7:0] d,
    output logic [7:0] dout,
    output logic       done,
    output logic       ready
);

    localparam logic [2:0] MODE_FULL      = 3'd0;
    localparam logic [2:0] MODE_RESOLUTION = 3'd1;
    localparam logic [2:0] MODE_THRESHOLD = 3'd2;
    localparam logic [2:0] MODE_BINS      = 3'd3;
    localparam logic [2:0] MODE_LAST      = 3'd4;

    // cycle 3 holds the first decision, and the longest search (from the last
    // code) takes 15, so cycle 17 holds the last one a search can need
    localparam logic [4:0] LAST_CYCLE = 5'd17;

    logic [1:0] sync;
    logic       launch;
    logic [4:0] count;
    logic       sample_q;
    logic       done_q;
    logic       ready_q;

    logic [2:0] mode_q;
    logic [7:0] code;
    logic [7:0] low;
    logic [8:0] high;
    logic       limited;
    logic       gallop;
    logic       upward;
    logic [8:0] step;
    logic [7:0] last_code;
    logic       last_valid;
    logic [7:0] result;

    logic [7:0] registers [8];

    assign ready_q = sync[1];

    // register file
    // address 0 holds the resolution (bits 3:0) and the number of edges
    // (bits 6:4). address 1 holds the threshold, which is also the first
    // edge, because eight bytes cannot hold a separate threshold beside
    // seven edges, a resolution and a count
    logic [3:0] resolution;
    logic [2:0] edge_count;
    logic [7:0] threshold;
    logic [7:0] edges [7];

    assign edge_count = registers[0][6:4];
    assign resolution = registers[0][3:0] >= 4'd1 && registers[0][3:0] <= 4'd8 ? registers[0][3:0] : 4'd8;
    assign threshold  = registers[1];
    always_comb
        for (int k = 0; k < 7; k++)
            edges[k] = registers[k + 1];

    // sequencer
    // count holds the cycle number, with cycle 0 marked by launch at count 0.
    // the edge that takes the last decision returns count to 0, and DONE
    // fills the cycle after it, so the next launch comes one edge later.
    // any count above LAST_CYCLE returns to idle at the next edge
    logic       deciding;
    logic       first;
    logic       finish;
    logic [4:0] count_next;
    logic       launch_next;
    logic       busy;

    assign busy     = launch || count != 5'd0;
    assign deciding = count >= 5'd3 && count <= LAST_CYCLE;
    assign first    = count == 5'd3;

    always_comb begin
        if (finish || count > LAST_CYCLE)
            count_next = 5'd0;
        else if (launch || count != 5'd0)
            count_next = count + 5'd1;
        else
            count_next = 5'd0;
    end

    // start is read by this flip-flop alone. it holds itself through cycles
    // 0 to 2 and drives track directly, because an OR of a one-cycle launch
    // and a later track flip-flop would glitch at rise 1
    assign launch_next = (launch && count <= 5'd1)
                       || (start && ready_q && count_next == 5'd0 && !finish);

    // search
    // every trial after the first lies strictly inside the bracket
    // [low, high) that the decisions so far leave, and so in the half of the
    // first decision, which keeps TOP within VDD/2 of VDD
    logic [2:0] mode_taken;
    logic [7:0] low_next;
    logic [8:0] high_next;
    logic [8:0] middle;
    logic [2:0] list_count;
    logic [7:0] list [8];
    logic [2:0] settled;
    logic [2:0] below_high;
    logic [2:0] edge_middle;
    logic [8:0] step_next;
    logic       gallop_next;
    logic       upward_next;
    logic [9:0] gallop_trial;
    logic [7:0] target;
    logic [7:0] code_next;
    logic       limited_next;
    logic [7:0] result_next;

    always_comb
        case (mode_q)
            MODE_RESOLUTION, MODE_THRESHOLD, MODE_BINS, MODE_LAST: mode_taken = mode_q;
            default: mode_taken = MODE_FULL;
        endcase

    // a threshold is a list of one edge
    always_comb begin
        list_count = mode_taken == MODE_THRESHOLD ? 3'd1 : edge_count;
        for (int k = 0; k < 7; k++)
            list[k] = mode_taken == MODE_THRESHOLD && k == 0 ? threshold : edges[k];
        list[7] = 8'd0;
    end

    assign low_next  = dec ? code : low;
    assign high_next = dec ? high : {1'b0, code};
    assign middle    = ({1'b0, low_next} + high_next) >> 1;

    // edges that the bracket settles
    // the comparators see the bracket only in the modes that use them, so
    // they do not switch with every decision of the other modes
    logic [7:0] list_low;
    logic [8:0] list_high;

    assign list_low  = mode_taken == MODE_THRESHOLD || mode_taken == MODE_BINS ? low_next : 8'd0;
    assign list_high = mode_taken == MODE_THRESHOLD || mode_taken == MODE_BINS ? high_next : 9'd256;

    // the same for the step-out's bracket checks
    logic [7:0] gallop_low;
    logic [8:0] gallop_high;

    assign gallop_low  = mode_taken == MODE_LAST ? low_next : 8'd0;
    assign gallop_high = mode_taken == MODE_LAST ? high_next : 9'd256;

    always_comb begin
        settled    = 3'd0;
        below_high = 3'd0;
        for (int k = 0; k < 7; k++)
            if (3'(k) < list_count) begin
                settled    += 3'(list[k] <= list_low);
                below_high += 3'({1'b0, list[k]} < list_high);
            end
    end

    always_comb begin
        edge_middle  = 3'd0;
        gallop_next  = 1'b0;
        upward_next  = upward;
        step_next    = step;
        gallop_trial = 10'd0;
        target       = middle[7:0];
        result_next  = low_next;
        finish       = 1'b0;

        case (mode_taken)
            MODE_THRESHOLD, MODE_BINS: begin
                edge_middle = 3'((4'(settled) + 4'(below_high)) >> 1);
                // a list that is not ascending can hold an edge outside the
                // bracket, which ends the search rather than be tried
                finish = settled >= below_high
                      || list[edge_middle] <= list_low || {1'b0, list[edge_middle]} >= list_high;
                target      = list[edge_middle];
                result_next = {5'd0, settled};
            end

            MODE_LAST: begin
                // step 0 marks the last code itself as the pending trial
                // a last code at the bracket's low end is decided already,
                // so the search steps up from it at once
                gallop_next = gallop;
                if (first) begin
                    gallop_next = last_valid;
                    upward_next = last_code == low_next;
                    step_next   = {8'd0, last_code == low_next};
                end else if (gallop && !limited) begin
                    if (step == 9'd0) begin
                        upward_next = dec;
                        step_next   = 9'd1;
                    end else begin
                        gallop_next = upward == dec;
                        step_next   = step << 1;
                    end
                end
                if (step_next == 9'd0)
                    gallop_trial = {2'b0, last_code};
                else if (upward_next)
                    gallop_trial = {2'b0, last_code} + {1'b0, step_next};
                else
                    gallop_trial = {2'b0, last_code} - {1'b0, step_next};
                gallop_next = gallop_next
                           && gallop_trial > {2'b0, gallop_low} && gallop_trial < {1'b0, gallop_high};
                finish = !gallop_next && middle[7:0] == low_next;
                target = gallop_next ? gallop_trial[7:0] : middle[7:0];
            end

            default:
                finish = count == 5'(4'd2 + (mode_taken == MODE_RESOLUTION ? resolution : 4'd8));
        endcase

        if (count >= LAST_CYCLE)
            finish = 1'b1;
        finish = finish && deciding;
    end

    // step limit
    // one edge raises at most 64 units of the groups below the msb and drops
    // at most 64, as the binary search does. a larger move kicks a held plate
    // past its rail through the array, so a farther target is approached
    // through a trial that moves only its first differing bit (upward) or
    // first clears the lower bits that it must lose (downward), and that
    // decision is kept. at the end the plates stay on the last trial if the
    // move to the bracket's low end is too large
    // returns the trial with bit 8 set if it falls short of the target
    function automatic logic [8:0] step_toward(input logic [7:0] from, input logic [7:0] to);
        logic [6:0] rising, falling, differing, lower;
        rising    = to[6:0] & ~from[6:0];
        falling   = from[6:0] & ~to[6:0];
        differing = from[6:0] ^ to[6:0];
        lower     = 7'd0;
        for (int k = 6; k >= 0; k--)
            if (differing[k] && lower == 7'd0)
                lower = 7'((8'd1 << k) - 8'd1);
        if (rising <= 7'd64 && falling <= 7'd64)
            return {1'b0, to};
        if (to[6:0] > from[6:0])
            return {1'b1, to & ~{1'b0, lower}};
        return {1'b1, from & ~{1'b0, falling & lower}};
    endfunction

    logic [8:0] toward_target;
    logic [8:0] toward_low;

    assign toward_target = step_toward(code, target);
    assign toward_low    = step_toward(code, low_next);

    always_comb begin
        code_next    = toward_target[7:0];
        limited_next = toward_target[8];
        if (finish) begin
            code_next    = toward_low[8] ? code : low_next;
            limited_next = 1'b0;
        end
    end

    // sequencer registers, on the free-running clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync     <= 2'b00;
            launch   <= 1'b0;
            count    <= 5'd0;
            sample_q <= 1'b0;
            done_q   <= 1'b0;
        end else begin
            sync     <= {sync[0], 1'b1};
            launch   <= launch_next;
            count    <= count_next;
            sample_q <= count_next >= 5'd2;
            done_q   <= finish;
        end
    end

    // search registers
    // each group has a clock gate of its own and is clocked only at the edges
    // where it can change, because the logic's clock power dominates the
    // conversion energy. mode follows MODE at every edge while no conversion
    // runs, so it holds the value taken at the launch edge. the first trial
    // code is loaded with sample at rise 2, and the drivers only take it once
    // bpswitch has opened the input switches, after refsw is off
    logic mode_clk;
    logic trial_clk;
    logic gallop_clk;
    logic result_clk;

    sg13g2_lgcp_1 mode_gate (
        .GCLK (mode_clk),
        .CLK  (clk),
        .GATE (!busy)
    );

    sg13g2_lgcp_1 trial_gate (
        .GCLK (trial_clk),
        .CLK  (clk),
        .GATE (count == 5'd1 || deciding)
    );

    sg13g2_lgcp_1 gallop_gate (
        .GCLK (gallop_clk),
        .CLK  (clk),
        .GATE ((count == 5'd1 || deciding) && mode_taken == MODE_LAST)
    );

    sg13g2_lgcp_1 result_gate (
        .GCLK (result_clk),
        .CLK  (clk),
        .GATE (finish)
    );

    always_ff @(posedge mode_clk or negedge rst_n)
        if (!rst_n)
            mode_q <= MODE_FULL;
        else
            mode_q <= mode;

    always_ff @(posedge trial_clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= 8'd0;
            low     <= 8'd0;
            high    <= 9'd256;
            limited <= 1'b0;
        end else if (count == 5'd1) begin
            code    <= 8'h80;
            low     <= 8'd0;
            high    <= 9'd256;
            limited <= 1'b0;
        end else begin
            code    <= code_next;
            low     <= low_next;
            high    <= high_next;
            limited <= limited_next;
        end
    end

    always_ff @(posedge gallop_clk or negedge rst_n) begin
        if (!rst_n) begin
            gallop <= 1'b0;
            upward <= 1'b0;
            step   <= 9'd0;
        end else if (count == 5'd1) begin
            gallop <= 1'b0;
        end else begin
            gallop <= gallop_next;
            upward <= upward_next;
            step   <= step_next;
        end
    end

    // pd clears the last code to mid-scale and marks it unused, so the first
    // conversion after a wake-up is a full search
    always_ff @(posedge result_clk or negedge rst_n) begin
        if (!rst_n) begin
            result     <= 8'd0;
            last_code  <= 8'h80;
            last_valid <= 1'b0;
        end else begin
            result <= result_next;
            if (mode_taken == MODE_FULL || mode_taken == MODE_LAST) begin
                last_code  <= low_next;
                last_valid <= 1'b1;
            end
        end
    end

    // register file writes, taken only between conversions
    // one gate passes the clock on a write edge, and each byte's own gate
    // takes it from there, so an idle edge clocks no byte's gate
    logic       config_clk;
    logic [7:0] write_clk;

    sg13g2_lgcp_1 config_gate (
        .GCLK (config_clk),
        .CLK  (clk),
        .GATE (cfg_we && !busy)
    );

    for (genvar address = 0; address < 8; address++) begin : register_write
        sg13g2_lgcp_1 write_gate (
            .GCLK (write_clk[address]),
            .CLK  (config_clk),
            .GATE (cfg_addr == 3'(address))
        );

        logic [7:0] value;

        always_ff @(posedge write_clk[address] or negedge rst_n) begin
            if (!rst_n)
                value <= address == 0 ? 8'h08 : address == 1 ? 8'h80 : 8'h00;
            else
                value <= cfg_data;
        end

        assign registers[address] = value;
    end

    // comparator clock gate
    // the latch of the kit cell is open while clk is high, so the decode of
    // count only has to settle within the high half
    logic clk_n;
    logic gated_clk;

    assign clk_n = ~clk;

    sg13g2_lgcp_1 comparator_gate (
        .GCLK (gated_clk),
        .CLK  (clk_n),
        .GATE (deciding)
    );

    // output drivers
    // ckc is masked until ready. the gate latch has no reset: it comes up
    // unknown and holds its last value while clk stays low, so rst_n alone
    // would leave ckc unknown after a release with clk stopped
    logic [20:0] core_out;
    logic [20:0] pin_out;

    assign core_out = {launch, sample_q, gated_clk && ready_q, code, result, done_q, ready_q};
    assign {track, sample, ckc, d, dout, done, ready} = pin_out;

    sg13g2_buf_2 output_buffer [20:0] (
        .X (pin_out),
        .A (core_out)
    );

endmodule
