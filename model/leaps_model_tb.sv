`timescale 1ns/1ps

module leaps_model_tb;

    localparam real PERIOD = 1000.0 / 1.2;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b0;
    logic       track, sample, ckc, dec, done, ready;
    logic [7:0] d, dout;
    logic [4:0] trim;

    sar_ctrl logic_core (
        .clk, .start, .rst_n, .dec,
        .track, .sample, .ckc, .d, .dout, .done, .ready
    );

    leaps_frontend front_end (
        .track, .sample, .ckc, .d, .trim, .dec
    );

    always #(PERIOD / 2) clk = ~clk;

    string  levels_path, codes_path;
    integer levels_file, codes_file;
    integer trim_code;
    real    level;

    // back-to-back conversions with start held high. the next level is put
    // on vin once sample has risen, so each conversion sees its own
    initial begin
        if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("codes=%s", codes_path)
            || !$value$plusargs("trim=%d", trim_code))
            $fatal(1, "leaps_model_tb: +levels, +codes and +trim are needed");
        trim = trim_code[4:0];
        levels_file = $fopen(levels_path, "r");
        codes_file = $fopen(codes_path, "w");
        if (levels_file == 0 || codes_file == 0)
            $fatal(1, "leaps_model_tb: cannot open %s or %s", levels_path, codes_path);
        if ($fscanf(levels_file, "%g\n", level) != 1)
            $fatal(1, "leaps_model_tb: %s holds no level", levels_path);
        front_end.vin = level;

        #(2 * PERIOD) rst_n = 1'b1;
        start = 1'b1;
        forever begin
            @(posedge sample);
            #1;
            if ($fscanf(levels_file, "%g\n", level) == 1)
                front_end.vin = level;
            else
                break;
        end
        @(posedge done);
        #2 $finish;
    end

    always @(posedge done) begin
        #1;
        $fdisplay(codes_file, "%0d", dout);
    end

endmodule
