`timescale 1ns/1fs

// real-number model of the ALMO tank, divide-by-16 and LO outputs
//
// For band code k the tank frequency is the quadratic through the three fitted
// points (v0, f0), (v1, f1), (v2, f2), in Newton form:
//
//   f(V)  = f0 + d01 (V - v0) + c (V - v0)(V - v1)
//   d01   = (f1 - f0) / (v1 - v0)
//   d12   = (f2 - f1) / (v2 - v1)
//   c     = (d12 - d01) / (v2 - v0)
//   Kv(V) = df/dV = d01 + c (2V - v0 - v1)
//
// Outside [v0, v2] the curve goes on along its end tangent. The swing is one
// value a band. DIVOUT toggles every 8 tank periods, from a phase accumulator
// that carries the phase across changes of BAND and VCTRL, and holds its level
// while EN is low.
//
// The parameters are read at time 0 from the file named by the plusarg
// +almo_params=FILE, which benches/model.py writes at a corner:
//
//   points v0 v1 v2
//   band k f0 f1 f2 swing        (one line a code, Hz and V)

module almo_vco (
    input  logic       EN,
    input  logic [2:0] BAND,
    input  real        VCTRL,
    output logic       DIVOUT,
    output logic       LOP,
    output logic       LON,
    output real        FREQUENCY,
    output real        GAIN,
    output real        SWING
);

    localparam int CODES = 8;
    localparam real DIVIDE_HALF = 8.0;

    logic ready = 1'b0;
    real v0, v1, v2;
    real f0 [CODES];
    real d01 [CODES];
    real curve [CODES];
    real swing_band [CODES];

    // parameter file
    initial begin : load
        string path, line, word;
        int file, code, loaded, fields;
        real a, b, c, s;

        loaded = 0;
        v0 = 0.0; v1 = 0.0; v2 = 0.0;
        if (!$value$plusargs("almo_params=%s", path))
            $fatal(1, "almo_vco: no +almo_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "almo_vco: cannot open %s", path);
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if (word == "points") begin
                fields = $sscanf(line, "%s %f %f %f", word, a, b, c);
                if (fields != 4 || !(a < b && b < c))
                    $fatal(1, "almo_vco: bad line in %s: %s", path, line);
                v0 = a; v1 = b; v2 = c;
            end else if (word == "band") begin
                fields = $sscanf(line, "%s %d %f %f %f %f", word, code, a, b, c, s);
                if (fields != 6 || code < 0 || code >= CODES || v2 <= v0 || a <= 0.0 || b <= 0.0 || c <= 0.0)
                    $fatal(1, "almo_vco: bad line in %s: %s", path, line);
                f0[code] = a;
                d01[code] = (b - a) / (v1 - v0);
                curve[code] = ((c - b) / (v2 - v1) - d01[code]) / (v2 - v0);
                swing_band[code] = s;
                loaded = loaded | (1 << code);
            end else begin
                $fatal(1, "almo_vco: bad line in %s: %s", path, line);
            end
        end
        $fclose(file);
        if (loaded != (1 << CODES) - 1)
            $fatal(1, "almo_vco: %s does not hold all eight band codes", path);
        ready = 1'b1;
    end

    function automatic real tank_frequency(input logic [2:0] code, input real vctrl);
        real v;
        v = vctrl < v0 ? v0 : (vctrl > v2 ? v2 : vctrl);
        tank_frequency = f0[code] + d01[code] * (v - v0) + curve[code] * (v - v0) * (v - v1)
                         + tuning_gain(code, v) * (vctrl - v);
    endfunction

    function automatic real tuning_gain(input logic [2:0] code, input real vctrl);
        real v;
        v = vctrl < v0 ? v0 : (vctrl > v2 ? v2 : vctrl);
        tuning_gain = d01[code] + curve[code] * (2.0 * v - v0 - v1);
    endfunction

    function automatic logic running();
        running = EN === 1'b1 && !$isunknown(BAND) && VCTRL == VCTRL;
    endfunction

    // tank
    always @(EN, BAND, VCTRL, ready)
        if (ready) begin
            FREQUENCY = running() ? tank_frequency(BAND, VCTRL) : 0.0;
            GAIN = running() ? tuning_gain(BAND, VCTRL) : 0.0;
            SWING = running() ? swing_band[BAND] : 0.0;
        end

    // divide by 16: a toggle every 8 tank periods
    real phase;
    real frequency_now;
    realtime since;

    initial begin
        DIVOUT = 1'b0;
        phase = 0.0;
        wait (ready);
        forever begin
            frequency_now = running() ? tank_frequency(BAND, VCTRL) : 0.0;
            since = $realtime;
            if (frequency_now <= 0.0) begin
                @(EN, BAND, VCTRL);
            end else begin
                fork : next_edge
                    begin
                        #((DIVIDE_HALF - phase) / frequency_now * 1e9);
                        DIVOUT = ~DIVOUT;
                        phase = 0.0;
                    end
                    begin
                        @(EN, BAND, VCTRL);
                        phase = phase + ($realtime - since) * 1e-9 * frequency_now;
                    end
                join_any
                disable next_edge;
            end
        end
    end

    // LO outputs: rail-to-rail square wave at the tank frequency, held low with EN low
    initial begin
        LOP = 1'b0;
        forever begin
            if (FREQUENCY > 0.0) begin
                #(0.5e9 / FREQUENCY);
                LOP = ~LOP;
            end else begin
                LOP = 1'b0;
                @(FREQUENCY);
            end
        end
    end

    assign LON = EN === 1'b1 ? ~LOP : 1'b0;

endmodule
