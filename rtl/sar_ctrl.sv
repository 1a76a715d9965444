`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       start,
    input  logic       rst_n,
    input  logic       dec,
    output logic       track,
    output logic       sample,
    output logic       ckc,
    output logic [7:0] d,
    output logic [7:0] dout,
    output logic       done,
    output logic       ready
);

    logic [1:0] sync;
    logic       launch;
    logic [3:0] count;
    logic       sample_q;
    logic [7:0] code;
    logic [7:0] result;
    logic       done_q;

    logic       ready_q;
    logic [3:0] count_next;
    logic       launch_next;
    logic [7:0] code_next;
    logic       compare;
    logic       clk_n;
    logic       gated_clk;

    assign ready_q = sync[1];

    // sequencer
    // count holds the cycle number, with cycle 0 marked by launch at count 0
    // any count above 10 returns to idle at the next edge
    always_comb begin
        if (count <= 4'd10 && (launch || count != 4'd0))
            count_next = count + 4'd1;
        else
            count_next = 4'd0;
    end

    // start is read by this flip-flop alone. it holds itself through cycles
    // 0 to 2 and drives track directly, because an OR of a one-cycle launch
    // and a later track flip-flop would glitch at rise 1
    assign launch_next = (launch && count <= 4'd1)
                       || (start && ready_q && count_next == 4'd0);

    // successive approximation
    // the first trial code is loaded with sample at rise 2. the drivers only
    // take it once bpswitch has opened the input switches, after refsw is off
    always_comb begin
        code_next = code;
        if (count == 4'd1)
            code_next = 8'b1000_0000;
        for (int i = 0; i < 8; i++) begin
            if (count == 4'(10 - i))
                code_next[i] = dec;
            if (i < 7 && count == 4'(9 - i))
                code_next[i] = 1'b1;
        end
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync     <= 2'b00;
            launch   <= 1'b0;
            count    <= 4'd0;
            sample_q <= 1'b0;
            code     <= 8'd0;
            result   <= 8'd0;
            done_q   <= 1'b0;
        end else begin
            sync     <= {sync[0], 1'b1};
            launch   <= launch_next;
            count    <= count_next;
            sample_q <= count_next >= 4'd2 && count_next <= 4'd10;
            code     <= code_next;
            if (count == 4'd10)
                result <= {code[7:1], dec};
            done_q   <= count == 4'd10;
        end
    end

    // comparator clock gate
    // the latch of the kit cell is open while clk is high, so the decode of
    // count only has to settle within the high half
    assign compare = count >= 4'd3 && count <= 4'd10;
    assign clk_n   = ~clk;

    sg13g2_lgcp_1 comparator_gate (
        .GCLK (gated_clk),
        .CLK  (clk_n),
        .GATE (compare)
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
