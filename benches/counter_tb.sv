`timescale 1ns/1fs

module counter_tb;

    localparam int SEED = 1931;
    localparam int RANDOM_CASES = 40;

    // model of the tank and divider
    logic       en;
    logic [2:0] band;
    real        vctrl;
    logic       divout;
    logic       lop;
    logic       lon;
    real        frequency;
    real        gain;
    real        swing;

    almo_vco vco (
        .EN(en), .BAND(band), .VCTRL(vctrl), .DIVOUT(divout), .LOP(lop), .LON(lon),
        .FREQUENCY(frequency), .GAIN(gain), .SWING(swing)
    );

    // counter on the tester pins
    logic        refclk;
    logic        test_en;
    logic        rst_n;
    logic [7:0]  window;
    logic        start;
    logic [15:0] count;
    logic        done;

    almo_counter counter (
        .DIVOUT(divout), .REFCLK(refclk), .TEST_EN(test_en), .RST_N(rst_n),
        .WINDOW(window), .START(start), .COUNT(count), .DONE(done)
    );

    // reference clock
    real half_period = 20.0;

    initial begin
        refclk = 1'b0;
        forever #(half_period) refclk = ~refclk;
    end

    // DIVOUT edges since the counter's last reset, to time a window across the wrap of its 16 bits
    int unsigned divout_edges = 0;

    always @(posedge divout)
        if (rst_n === 1'b1 && test_en === 1'b1)
            divout_edges = divout_edges + 1;

    always @(rst_n, test_en)
        if (rst_n !== 1'b1 || test_en !== 1'b1)
            divout_edges = 0;

    // scoreboard
    int failures = 0;
    int cases = 0;
    int seed = SEED;
    logic [15:0] last_count;
    logic        last_done;
    int unsigned opened_edges;
    int unsigned closed_edges;

    task automatic fail(input string name, input string what);
        failures++;
        $display("FAIL %s: %s", name, what);
    endtask

    task automatic report(input string name, input string rule, input string result, input int prior);
        cases++;
        $display("case %s: %s; %s; %s", name, rule, result, failures == prior ? "pass" : "FAIL");
    endtask

    // pins change on the falling edge of REFCLK, as a tester drives them
    task automatic tune(input logic [2:0] code, input real volts);
        @(negedge refclk);
        band = code;
        vctrl = volts;
    endtask

    task automatic set_refclk(input real mhz);
        @(negedge refclk);
        half_period = 500.0 / mhz;
        repeat (2) @(negedge refclk);
    endtask

    // One window as the tester runs it. Edge 0 is the first rising edge of REFCLK that sees START high.
    // COUNT covers the DIVOUT cycles from edge 0 to edge WINDOW. DONE is low from edge 2 and rises
    // with COUNT at edge WINDOW + 2, because START and the count each pass two synchroniser flops, and
    // until edge 2 both outputs keep the previous window's values.
    task automatic measure(input string name, input string rule, input int cycles, input bit zero = 1'b0,
                           input int restart_at = -1, input bit hold_start = 1'b0, input int stop_at = -1,
                           input int reset_at = -1, input int tail = 4);
        realtime opened;
        realtime closed;
        realtime stopped;
        real divout_hz;
        real ideal;
        int prior;
        int last;
        int mismatches;
        string mismatch;
        string result;
        logic [15:0] want_count;
        logic [15:0] reading;
        logic        want_done;

        prior = failures;
        mismatches = 0;
        divout_hz = 0.0;
        opened = 0.0;
        closed = 0.0;
        stopped = 0.0;
        reading = 'x;

        last = cycles + 2 + tail;
        if (restart_at >= 0)
            last = restart_at + cycles + 4 + tail;
        if (hold_start)
            last = 2 * cycles + 4 + tail;
        if (reset_at >= 0)
            last = reset_at + 10;

        @(negedge refclk);
        window = cycles[7:0];
        start = 1'b1;

        for (int i = 0; i <= last; i++) begin
            @(posedge refclk);
            if (i == 0) begin
                divout_hz = frequency / 16.0;
                opened = $realtime;
                opened_edges = divout_edges;
            end
            if (i == cycles) begin
                closed = $realtime;
                closed_edges = divout_edges;
            end

            // outputs after edge i
            @(negedge refclk);
            if (reset_at >= 0 && i > reset_at) begin
                want_count = '0;
                want_done = 1'b0;
            end else if (i < 2) begin
                want_count = last_count;
                want_done = last_done;
            end else if (cycles == 0) begin
                if (i == 2)
                    reading = count;
                want_count = '0;
                want_done = 1'b1;
            end else if (i <= cycles + 1) begin
                want_count = '0;
                want_done = 1'b0;
            end else begin
                if (i == cycles + 2)
                    reading = count;
                want_count = reading;
                want_done = 1'b1;
            end
            if (count !== want_count || done !== want_done) begin
                if (mismatches == 0)
                    mismatch = $sformatf("after edge %0d COUNT %0d and DONE %b where %0d and %b are right",
                                         i, count, done, want_count, want_done);
                mismatches++;
            end

            // pins for the next edge
            if (!hold_start)
                start = restart_at >= 1 && i == restart_at - 1;
            if (i == stop_at) begin
                #(0.4 * half_period);
                en = 1'b0;
                stopped = $realtime;
            end
            if (i == reset_at) begin
                #(0.4 * half_period);
                rst_n = 1'b0;
            end
            if (reset_at >= 0 && i == reset_at + 4)
                rst_n = 1'b1;
        end
        start = 1'b0;

        if (mismatches > 0)
            fail(name, $sformatf("%s (%0d strobes wrong)", mismatch, mismatches));

        // count against its right answer
        if (reset_at >= 0) begin
            ideal = 0.0;
            reading = count;
        end else if (zero) begin
            ideal = 0.0;
        end else if (stop_at >= 0) begin
            ideal = divout_hz * (stopped - opened) * 1e-9;
        end else begin
            ideal = divout_hz * (closed - opened) * 1e-9;
        end
        if (zero || reset_at >= 0) begin
            if (reading !== 16'd0)
                fail(name, $sformatf("COUNT %0d where 0 is right", reading));
        end else if ($isunknown(reading) || reading - ideal > 1.0 || ideal - reading > 1.0) begin
            fail(name, $sformatf("COUNT %0d is more than one count from %.3f", reading, ideal));
        end

        result = $sformatf("band %0d, VCTRL %.3f V, EN %b, tank %.4f GHz, REFCLK %.0f MHz, WINDOW %0d (%.1f ns): COUNT %0d against %.2f, DONE %b",
                           band, vctrl, en, divout_hz * 16.0e-9, 500.0 / half_period, cycles,
                           cycles * 2.0 * half_period, reading, ideal, done);
        report(name, rule, result, prior);
        last_count = count;
        last_done = done;
    endtask

    // the outputs must hold for a number of cycles with no START
    task automatic hold(input string name, input string rule, input int cycles,
                        input logic [15:0] want_count, input logic want_done);
        int prior;
        int wrong;

        prior = failures;
        wrong = 0;
        repeat (cycles) begin
            @(negedge refclk);
            if (count !== want_count || done !== want_done)
                wrong++;
        end
        if (wrong > 0)
            fail(name, $sformatf("COUNT %0d and DONE %b where %0d and %b are right (%0d strobes wrong)",
                                 count, done, want_count, want_done, wrong));
        report(name, rule, $sformatf("%0d strobes, COUNT %0d, DONE %b", cycles, count, done), prior);
        last_count = count;
        last_done = done;
    endtask

    initial begin
        int code;
        int cycles;
        real volts;
        real mhz;
        int waited;
        int prior;

        $display("rule: edge 0 is the first rising edge of REFCLK that sees START high");
        $display("rule: COUNT is the DIVOUT cycles from edge 0 to edge WINDOW, within one count of FREQUENCY / 16 times that time");
        $display("rule: COUNT and DONE keep their values to edge 2, are 0 and low from edge 2, and COUNT with DONE high is held from edge WINDOW + 2");
        $display("rule: a window with DIVOUT held or TEST_EN low counts exactly 0, and WINDOW 0 gives COUNT 0 with DONE high from edge 2");

        en = 1'b1;
        band = 3'd4;
        vctrl = 0.9;
        test_en = 1'b1;
        rst_n = 1'b0;
        window = 8'd0;
        start = 1'b0;
        repeat (4) @(negedge refclk);
        rst_n = 1'b1;
        hold("power_up", "COUNT 0 and DONE low after reset until the first START", 8, 16'd0, 1'b0);

        // windows at 25 MHz
        measure("window_10", "DIVOUT cycles in 400 ns", 10);
        measure("window_1", "DIVOUT cycles in one REFCLK period", 1);
        measure("window_255", "DIVOUT cycles in 255 REFCLK periods", 255);
        measure("window_0", "COUNT 0 with DONE high from edge 2", 0, .zero(1'b1));
        hold("window_0_held", "COUNT 0 and DONE stay", 20, 16'd0, 1'b1);
        tune(3'd4, 1.0);
        measure("trim_window", "DIVOUT cycles in 160 periods of 25 MHz (6.4 us) near 2.40 GHz", 160);

        // DIVOUT held and stopping
        @(negedge refclk);
        en = 1'b0;
        repeat (3) @(negedge refclk);
        measure("divout_held", "EN low from before START, so COUNT 0 with DONE on time", 20, .zero(1'b1));
        @(negedge refclk);
        en = 1'b1;
        measure("divout_restarted", "DIVOUT cycles in the window once EN is high again", 20);
        measure("divout_stopping", "EN falls after edge 15, so DIVOUT cycles from edge 0 to EN falling, DONE on time",
                40, .stop_at(15));
        @(negedge refclk);
        en = 1'b1;

        // START inside a window
        measure("restart_inside", "a second START before edge 8 is ignored, so the first window's count and no second window",
                20, .restart_at(8));
        measure("restart_at_close", "a second START before edge 20, seen at the closing edge, is ignored as well",
                20, .restart_at(20));
        measure("start_held", "START held high through the window and after opens one window only", 20, .hold_start(1'b1));

        // reset in a window, then a good window
        measure("reset_mid_count", "RST_N low after edge 40 of 100, so COUNT 0 and DONE low until the next START",
                100, .reset_at(40));
        measure("after_reset", "DIVOUT cycles in the first window after reset", 50);

        // test mode off
        @(negedge refclk);
        test_en = 1'b0;
        measure("test_en_low", "TEST_EN low holds the DIVOUT counter in reset, so COUNT 0 with DONE on time", 20,
                .zero(1'b1));
        @(negedge refclk);
        test_en = 1'b1;
        measure("test_en_high", "DIVOUT cycles in the window once TEST_EN is high again", 20);

        // windows at 10 MHz and the ends of the tuning range
        set_refclk(10.0);
        tune(3'd4, 0.9);
        measure("refclk_10mhz_window_10", "DIVOUT cycles in 1 us", 10);
        measure("refclk_10mhz_window_1", "DIVOUT cycles in 100 ns", 1);
        measure("refclk_10mhz_window_0", "COUNT 0 with DONE high from edge 2", 0, .zero(1'b1));
        tune(3'd7, 0.5);
        measure("lowest_frequency", "DIVOUT cycles in 25.5 us at 1.80 GHz", 255);
        tune(3'd0, 1.3);
        measure("highest_frequency", "DIVOUT cycles in 25.5 us at 3.00 GHz", 255);

        // random codes, control voltages, windows and reference clocks
        for (int n = 0; n < RANDOM_CASES; n++) begin
            code = $unsigned($random(seed)) % 8;
            volts = 0.5 + 0.8 * ($unsigned($random(seed)) % 100001) / 100000.0;
            cycles = 1 + $unsigned($random(seed)) % 255;
            mhz = $unsigned($random(seed)) % 2 ? 25.0 : 10.0;
            set_refclk(mhz);
            tune(code[2:0], volts);
            measure($sformatf("random_%0d", n), "DIVOUT cycles in the window", cycles);
        end

        // a window across the wrap of the free-running count, at 187.5 MHz on DIVOUT
        set_refclk(25.0);
        tune(3'd0, 1.3);
        waited = 0;
        while (waited < 25000 && (divout_edges % 65536 < 65000 || divout_edges % 65536 > 65300)) begin
            @(negedge refclk);
            waited++;
        end
        measure("count_wrap", "DIVOUT cycles in a 4 us window across the wrap of the 16-bit count", 100);
        prior = failures;
        if (opened_edges / 65536 == closed_edges / 65536)
            fail("count_wrap_crossed", "the window did not cross the wrap");
        report("count_wrap_crossed", "the wrap lies inside that window",
               $sformatf("DIVOUT edges %0d to %0d since reset", opened_edges, closed_edges), prior);

        $display("bench summary: %0d failures in %0d cases", failures, cases);
        $finish;
    end

endmodule
