`timescale 1ns/1ps

module leaps_frontend (
    input  logic       track,
    input  logic       sample,
    input  logic       ckc,
    input  logic [7:0] d,
    input  logic [4:0] trim,
    output logic       dec
);

    localparam real BOLTZMANN = 1.380649e-23;
    // bpswitch holds the trim plates at code 21 while the tgs are on
    localparam logic [4:0] TRIM_SAMPLED = 5'd21;
    localparam int MAX_OFFSETS = 32;

    // block parameters
    real    vdd;
    real    temperature;
    real    c_bit [0:8];
    real    c_trim [0:4];
    real    c_top;
    real    msb_offset;
    integer offsets;
    integer offset_code [0:MAX_OFFSETS-1];
    real    offset [0:MAX_OFFSETS-1];
    real    sigma;
    integer sampling_noise;
    integer seed;

    // input, set by the testbench
    real    vin;

    real    charge;
    real    top;

    // plusargs are read as text and scanned, because $value$plusargs only
    // warns of a garbled number and returns it as 0
    function automatic string read_text(input string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "leaps_frontend: +%s missing", name);
        return text;
    endfunction

    function automatic real read_real(input string name);
        real value;
        string rest;
        string text = read_text(name);
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "leaps_frontend: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic integer read_integer(input string name);
        integer value;
        string rest;
        string text = read_text(name);
        if ($sscanf(text, "%d%s", value, rest) != 1 || $isunknown(value))
            $fatal(1, "leaps_frontend: +%s=%s is not an integer", name, text);
        return value;
    endfunction

    initial begin
        vdd         = read_real("vdd");
        temperature = read_real("temperature");
        for (int k = 0; k <= 8; k++)
            c_bit[k] = read_real($sformatf("c_b%0d", k));
        for (int j = 0; j <= 4; j++)
            c_trim[j] = read_real($sformatf("c_t%0d", j));
        c_top = read_real("c_top");
        msb_offset = read_real("msb_offset");
        offsets = read_integer("offsets");
        if (offsets < 0 || offsets > MAX_OFFSETS)
            $fatal(1, "leaps_frontend: +offsets=%0d, not 0 to %0d", offsets, MAX_OFFSETS);
        for (int k = 0; k < offsets; k++) begin
            offset_code[k] = read_integer($sformatf("offset_code%0d", k));
            offset[k] = read_real($sformatf("offset%0d", k));
            if (offset_code[k] < 1 || offset_code[k] > 255 || offset_code[k] == 128
                || (k > 0 && offset_code[k] <= offset_code[k - 1]))
                $fatal(1, "leaps_frontend: offset codes must rise from 1 to 255, without 128");
        end
        sigma = read_real("sigma");
        sampling_noise = read_integer("sampling_noise");
        seed = read_integer("seed");
        vin    = 0.0;
        charge = 0.0;
        top    = 0.0;
        dec    = 1'b0;
    end

    function automatic real total();
        real sum = c_top;
        for (int k = 0; k <= 8; k++)
            sum += c_bit[k];
        for (int j = 0; j <= 4; j++)
            sum += c_trim[j];
        return sum;
    endfunction

    // charge on top while it is held at vdd: search plates at the input,
    // trim plates at the sampling code
    function automatic real tracked_charge(input real level);
        real q = c_top * vdd;
        for (int k = 0; k <= 8; k++)
            q += c_bit[k] * (vdd - level);
        for (int j = 0; j <= 4; j++)
            q += c_trim[j] * (vdd - TRIM_SAMPLED[j] * vdd);
        return q;
    endfunction

    // top with the plates at a trial code; b0 terminates the array at vss
    function automatic real top_at(input real q, input logic [7:0] code, input logic [4:0] trim_code);
        real driven = 0.0;
        for (int k = 1; k <= 8; k++)
            driven += c_bit[k] * code[k - 1] * vdd;
        for (int j = 0; j <= 4; j++)
            driven += c_trim[j] * trim_code[j] * vdd;
        return (q + driven) / total();
    endfunction

    // comparator offset at top. the msb trial, the first decision, has its
    // own. the others are linear in the trial code between the fitted codes
    // and held at the end ones beyond them
    function automatic real offset_at(input logic [7:0] code);
        int trial = code;
        if (trial == 128 || offsets == 0)
            return msb_offset;
        if (trial <= offset_code[0])
            return offset[0];
        for (int k = 1; k < offsets; k++)
            if (trial <= offset_code[k])
                return offset[k - 1] + (offset[k] - offset[k - 1]) * (trial - offset_code[k - 1])
                                       / (offset_code[k] - offset_code[k - 1]);
        return offset[offsets - 1];
    endfunction

    function automatic logic below(input real level, input logic [7:0] code);
        return level - vdd + offset_at(code) < 0.0;
    endfunction

    // code of a noiseless conversion, for checking the logic
    function automatic logic [7:0] expected_code(input real level, input logic [4:0] trim_code);
        real q = tracked_charge(level);
        logic [7:0] code = 8'd0;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            code[bit_index] = below(top_at(q, code, trim_code), code);
        end
        return code;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // sampling: refsw opens and freezes the charge with its kT/C noise
    always @(posedge sample) begin
        charge = tracked_charge(vin);
        if (sampling_noise)
            charge += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) * total());
    end

    always @(negedge sample)
        top = vdd;

    // decision: the comparator evaluates on the rise of ckc and its latch holds
    always @(posedge ckc) begin
        top = top_at(charge, d, trim);
        dec = below(top + gaussian() * sigma, d);
    end

endmodule
