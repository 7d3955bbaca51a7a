`timescale 1ns/1ps

module counter_reset_tb;

    logic        divout;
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

    // Only RST_N and START must be known. RST_N is the reset itself, and START must be low once RST_N
    // rises, because a START edge would open a window on an unknown WINDOW and count. REFCLK is unknown
    // for most of the reset and runs for its last four cycles, DIVOUT is unknown until 20 cycles after
    // it, and TEST_EN and WINDOW stay unknown throughout.

    // unknown output bits, COUNT in 15:0 and DONE in 16
    logic [16:0] unknown = '0;
    bit          watching = 1'b0;
    int          strobes = 0;

    task automatic strobe();
        strobes++;
        for (int i = 0; i < 16; i++)
            if ($isunknown(count[i]))
                unknown[i] = 1'b1;
        if ($isunknown(done))
            unknown[16] = 1'b1;
    endtask

    always @(count, done)
        if (watching)
            strobe();

    initial begin
        int found;

        divout = 1'bx;
        refclk = 1'bx;
        test_en = 1'bx;
        rst_n = 1'bx;
        window = 'x;
        start = 1'bx;

        // reset with no clock
        #10;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        repeat (10) begin
            strobe();
            #10;
        end

        // reference clock running in reset, START low
        start = 1'b0;
        refclk = 1'b0;
        repeat (4) begin
            #20 refclk = 1'b1;
            #20 refclk = 1'b0;
            strobe();
        end

        // released with DIVOUT unknown, then with DIVOUT running
        rst_n = 1'b1;
        repeat (20) begin
            #20 refclk = 1'b1;
            #20 refclk = 1'b0;
            strobe();
        end
        fork
            repeat (240) begin
                divout = 1'b0;
                #3.3 divout = 1'b1;
                #3.3;
            end
            repeat (20) begin
                #20 refclk = 1'b1;
                #20 refclk = 1'b0;
                strobe();
            end
        join

        found = 0;
        for (int i = 0; i <= 16; i++)
            if (unknown[i]) begin
                found++;
                if (i == 16)
                    $display("unknown after reset: DONE");
                else
                    $display("unknown after reset: COUNT[%0d]", i);
            end
        $display("reset check: %0d strobes, COUNT %b, DONE %b at the end", strobes, count, done);
        $display("reset summary: %0d unknown output bits of 17", found);
        $finish;
    end

endmodule
