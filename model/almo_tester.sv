`timescale 1ns/1fs

// one counter reading of the model at a band code and control voltage, as a tester takes it:
// +almo_params=FILE +band=K +vctrl=V [+window=N] [+refclk_mhz=F]
module almo_tester;

    logic       en;
    logic [2:0] band;
    real        vctrl;
    logic       divout;
    logic       lop;
    logic       lon;
    real        frequency;
    real        gain;
    real        swing;

    logic        refclk;
    logic        test_en;
    logic        rst_n;
    logic [7:0]  window;
    logic        start;
    logic [15:0] count;
    logic        done;

    almo_vco vco (
        .EN(en), .BAND(band), .VCTRL(vctrl), .DIVOUT(divout), .LOP(lop), .LON(lon),
        .FREQUENCY(frequency), .GAIN(gain), .SWING(swing)
    );

    almo_counter counter (
        .DIVOUT(divout), .REFCLK(refclk), .TEST_EN(test_en), .RST_N(rst_n),
        .WINDOW(window), .START(start), .COUNT(count), .DONE(done)
    );

    int     code;
    int     cycles;
    real    refclk_mhz;
    real    half_period = 0.0;
    realtime first_edge;
    realtime last_edge;
    int     edges;

    initial begin
        if (!$value$plusargs("band=%d", code) || !$value$plusargs("vctrl=%f", vctrl))
            $fatal(1, "almo_tester: +band=K and +vctrl=V are needed");
        if (!$value$plusargs("window=%d", cycles))
            cycles = 160;
        if (!$value$plusargs("refclk_mhz=%f", refclk_mhz))
            refclk_mhz = 25.0;
        if (code < 0 || code > 7 || cycles < 1 || cycles > 255 || !(refclk_mhz > 0.0))
            $fatal(1, "almo_tester: band %0d, window %0d, refclk %f MHz out of range", code, cycles, refclk_mhz);
        half_period = 500.0 / refclk_mhz;
    end

    // reference clock
    initial begin
        refclk = 1'b0;
        wait (half_period > 0.0);
        #(half_period);
        forever #(half_period) refclk = ~refclk;
    end

    // tester sequence: pins change on the falling edge of the reference
    initial begin
        en = 1'b0;
        band = 3'd0;
        test_en = 1'b0;
        rst_n = 1'b0;
        window = 8'd0;
        start = 1'b0;
        #1;
        band = code[2:0];
        en = 1'b1;
        test_en = 1'b1;
        window = cycles[7:0];
        repeat (2) @(negedge refclk);
        rst_n = 1'b1;
        repeat (4) @(negedge refclk);
        start = 1'b1;
        @(negedge refclk);
        start = 1'b0;
        repeat (cycles + 8) @(negedge refclk);
        if (done !== 1'b1)
            $fatal(1, "almo_tester: DONE not set %0d cycles after START", cycles + 8);
        $display("band = %0d", code);
        $display("vctrl = %.6f", vctrl);
        $display("window = %0d", cycles);
        $display("refclk_mhz = %.6f", refclk_mhz);
        $display("count = %0d", count);
        $display("frequency = %.9e", frequency);
        $display("swing = %.6f", swing);
        $display("gain = %.6e", gain);
        $display("divout_frequency = %.9e", edges > 1 ? (edges - 1) / ((last_edge - first_edge) * 1e-9) : 0.0);
        $finish;
    end

    // divider output frequency from its own edges, to check the accumulator
    initial begin
        edges = 0;
        forever begin
            @(posedge divout);
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges = edges + 1;
        end
    end

endmodule
