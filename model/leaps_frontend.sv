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
    localparam logic [4:0] TRIM_MIDDLE = 5'd16;

    // block parameters
    real    vdd;
    real    temperature;
    real    c_bit [0:8];
    real    c_trim [0:4];
    real    c_top;
    real    offset;
    real    sigma;
    integer seed;

    // input, set by the testbench
    real    vin;

    real    charge;
    real    top;

    function automatic real read_real(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "leaps_frontend: +%s missing", name);
        return value;
    endfunction

    initial begin
        vdd         = read_real("vdd");
        temperature = read_real("temperature");
        for (int k = 0; k <= 8; k++)
            c_bit[k] = read_real($sformatf("c_b%0d", k));
        for (int j = 0; j <= 4; j++)
            c_trim[j] = read_real($sformatf("c_t%0d", j));
        c_top  = read_real("c_top");
        offset = read_real("offset");
        sigma  = read_real("sigma");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "leaps_frontend: +seed missing");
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
    // trim plates at the middle code
    function automatic real tracked_charge(input real level);
        real q = c_top * vdd;
        for (int k = 0; k <= 8; k++)
            q += c_bit[k] * (vdd - level);
        for (int j = 0; j <= 4; j++)
            q += c_trim[j] * (vdd - TRIM_MIDDLE[j] * vdd);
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

    function automatic logic below(input real level);
        return level - vdd + offset < 0.0;
    endfunction

    // code of a noiseless conversion, for checking the logic
    function automatic logic [7:0] expected_code(input real level, input logic [4:0] trim_code);
        real q = tracked_charge(level);
        logic [7:0] code = 8'd0;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            code[bit_index] = below(top_at(q, code, trim_code));
        end
        return code;
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // sampling: refsw opens and freezes the charge with its kT/C noise
    always @(posedge sample)
        charge = tracked_charge(vin) + gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) * total());

    always @(negedge sample)
        top = vdd;

    // decision: the comparator evaluates on the rise of ckc and its latch holds
    always @(posedge ckc) begin
        top = top_at(charge, d, trim);
        dec = below(top + gaussian() * sigma);
    end

endmodule
