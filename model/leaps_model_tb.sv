`timescale 1ns/1ps

module leaps_model_tb;

    localparam real PERIOD = 1000.0 / 1.2;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] mode = 3'd0;
    logic       cfg_we = 1'b0;
    logic [2:0] cfg_addr = 3'd0;
    logic [7:0] cfg_data = 8'd0;
    logic       track, sample, ckc, dec, done, ready;
    logic [7:0] d, dout;
    logic [4:0] trim;

    sar_ctrl logic_core (
        .clk, .start, .rst_n, .dec, .mode, .cfg_we, .cfg_addr, .cfg_data,
        .track, .sample, .ckc, .d, .dout, .done, .ready
    );

    leaps_frontend front_end (
        .track, .sample, .ckc, .d, .trim, .dec
    );

    always #(PERIOD / 2) clk = ~clk;

    string  levels_path, codes_path, settings_path;
    integer levels_file, codes_file, settings_file;
    integer trim_code;
    integer conversions = 0;
    integer writes;
    integer address [8];
    integer data [8];
    integer mode_code;
    real    level;

    // mode and register writes of the next conversion, from one line of the
    // settings file: the mode, the count of writes, then address and data of
    // each. without the file every conversion is a full search
    task automatic read_settings();
        writes = 0;
        mode_code = 0;
        if (settings_file == 0)
            return;
        // %d reads x and z as well, so unknown values are refused too
        if ($fscanf(settings_file, "%d %d", mode_code, writes) != 2 || $isunknown({mode_code, writes})
            || mode_code < 0 || mode_code > 7 || writes < 0 || writes > 8)
            $fatal(1, "leaps_model_tb: %s holds no settings for conversion %0d", settings_path, conversions);
        for (int k = 0; k < writes; k++)
            if ($fscanf(settings_file, "%d %d", address[k], data[k]) != 2 || $isunknown({address[k], data[k]})
                || address[k] < 0 || address[k] > 7 || data[k] < 0 || data[k] > 255)
                $fatal(1, "leaps_model_tb: garbled write in %s, conversion %0d", settings_path, conversions);
    endtask

    // back-to-back conversions with start held high. the inputs change on
    // the falling edge, and the writes of a conversion are taken at the idle
    // edges just before its launch edge and at the launch edge, with start
    // dropped for the extra edges. the next level is put on vin once sample
    // has risen, so each conversion sees its own
    initial begin
        if (!$value$plusargs("levels=%s", levels_path) || !$value$plusargs("codes=%s", codes_path)
            || !$value$plusargs("trim=%d", trim_code))
            $fatal(1, "leaps_model_tb: +levels, +codes and +trim are needed");
        trim = trim_code[4:0];
        levels_file = $fopen(levels_path, "r");
        codes_file = $fopen(codes_path, "w");
        if (levels_file == 0 || codes_file == 0)
            $fatal(1, "leaps_model_tb: cannot open %s or %s", levels_path, codes_path);
        settings_file = 0;
        if ($value$plusargs("settings=%s", settings_path)) begin
            settings_file = $fopen(settings_path, "r");
            if (settings_file == 0)
                $fatal(1, "leaps_model_tb: cannot open %s", settings_path);
        end
        if ($fscanf(levels_file, "%g\n", level) != 1)
            $fatal(1, "leaps_model_tb: %s holds no level", levels_path);
        front_end.vin = level;

        #(2 * PERIOD) rst_n = 1'b1;
        @(posedge ready);
        forever begin
            read_settings();
            @(negedge clk);
            mode = mode_code[2:0];
            for (int k = 0; k < writes; k++) begin
                start = k == writes - 1;
                cfg_we = 1'b1;
                cfg_addr = address[k][2:0];
                cfg_data = data[k][7:0];
                @(negedge clk);
            end
            start = 1'b1;
            cfg_we = 1'b0;

            @(posedge sample);
            #1;
            conversions++;
            if ($fscanf(levels_file, "%g\n", level) != 1)
                break;
            front_end.vin = level;
            @(posedge done);
        end
        @(posedge done);
        #2 $finish;
    end

    // a conversion that never ends stops the run
    integer cycles_since_done = 0;

    always @(posedge clk) begin
        cycles_since_done = done ? 0 : cycles_since_done + 1;
        if (cycles_since_done > 64)
            $fatal(1, "leaps_model_tb: no DONE for 64 cycles after conversion %0d", conversions);
    end

    always @(posedge done) begin
        #1;
        $fdisplay(codes_file, "%0d", dout);
    end

endmodule
