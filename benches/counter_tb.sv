// Period counter testbench
`timescale 1ns / 1ps

module counter_tb;

    localparam real CLOCK_NS   = 50.0;
    localparam int  COUNT_LOW  = 153;
    localparam int  COUNT_HIGH = 168;

    // how a case ends
    typedef enum {WINDOW, EXACT, WATCHDOG, FULL} ending_t;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       enable  = 1'b0;
    logic       osc_out = 1'b0;
    logic [7:0] count;
    logic       done;
    logic       pass;

    int  failures = 0;
    int  osc_run  = 0;
    real clock_edge;

    period_counter dut (.*);

    // 20 MHz, rising edges at 25 ns + k 50 ns
    always #(CLOCK_NS / 2.0) clk = ~clk;

    function automatic bit in_window(input real value);
        return value >= COUNT_LOW && value <= COUNT_HIGH;
    endfunction

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endfunction

    // Rising edges at first_ns + k period_ns, falls half a period later, from absolute
    // times so no rounding builds up; rises = 0 runs until the next case starts. A
    // hold_until_ns > 0 keeps osc_out high until then first, the enable pulse.
    task automatic oscillate(input int run, input real hold_until_ns, input real first_ns,
                             input real period_ns, input int rises);
        real rise_at;
        if (hold_until_ns > 0.0) begin
            osc_out = 1'b1;
            #(hold_until_ns - $realtime);
            if (run != osc_run) return;
            osc_out = 1'b0;
        end
        if (period_ns <= 0.0) return;
        for (int k = 0; rises == 0 || k < rises; k++) begin
            rise_at = first_ns + k * period_ns;
            #(rise_at - $realtime);
            if (run != osc_run) return;
            osc_out = 1'b1;
            #(rise_at + period_ns / 2.0 - $realtime);
            if (run != osc_run) return;
            osc_out = 1'b0;
        end
    endtask

    // One measurement. The oscillator's first rise comes phase_ns after a clock edge
    // and at least 200 ns after enable. hold_ns > 0 is the enable pulse: osc_out rises
    // 3 ns after enable (before it when early is set) and stays high until hold_ns
    // after enable. rises > 0 stops the oscillator after that many rises.
    // The synchroniser moves each edge to a later clock edge, so a window of 16 periods
    // reads its ideal count rounded either way. Only a window of a whole number of clock
    // periods gives one exact count, which the 2.000 MHz and band-edge cases use.
    task automatic measure(input string name, input ending_t ending, input real period_ns,
                           input real phase_ns, input real hold_ns = 0.0,
                           input bit early = 1'b0, input int rises = 0);
        real ideal;
        real first_ns;
        real enable_ns;
        real done_ns;
        real lag_ns;
        int  timeout;
        int  cycles;
        bit  edge_case;
        bit  want_pass;
        logic [7:0] held_count;
        logic       held_done;
        logic       held_pass;

        ideal = 16.0 * period_ns / CLOCK_NS;
        if (hold_ns > 0.0 && early) osc_out = 1'b1;
        @(posedge clk);
        clock_edge = $realtime;
        #10 enable = 1'b1;
        enable_ns = $realtime;
        osc_run++;
        if (hold_ns > 0.0) begin
            first_ns = clock_edge + CLOCK_NS * $ceil((hold_ns + 200.0) / CLOCK_NS) + phase_ns;
            fork
                begin
                    if (!early) #3;
                    oscillate(osc_run, enable_ns + hold_ns, first_ns, period_ns, rises);
                end
            join_none
        end else begin
            first_ns = clock_edge + 200.0 + phase_ns;
            fork
                oscillate(osc_run, 0.0, first_ns, period_ns, rises);
            join_none
        end

        // the previous case's results clear once enable is through its synchroniser
        repeat (4) @(posedge clk);
        #1;
        check(done === 1'b0 && pass === 1'b0 && count === 8'd0, "results did not clear on enable");

        timeout = 1200 + $rtoi((hold_ns + 40.0 * period_ns) / CLOCK_NS);
        cycles = 4;
        while (done !== 1'b1 && cycles < timeout) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        done_ns = $realtime - 1.0;

        case (ending)
            WINDOW:   $display("case %s: period %.3f ns, ideal count %.2f", name, period_ns, ideal);
            EXACT:    $display("case %s: period %.3f ns, exact count %.0f", name, period_ns, ideal);
            WATCHDOG: $display("case %s: period %.3f ns, stalled, watchdog", name, period_ns);
            FULL:     $display("case %s: period %.3f ns, window never closes", name, period_ns);
        endcase
        $display("  count %0d, done %b, pass %b, %0d cycles from enable", count, done, pass, cycles);

        check(done === 1'b1, "done never rose");
        case (ending)
            // A window clear of the band edges has one pass value whichever way the
            // count rounds; next to an edge, pass must follow the count reported.
            WINDOW: begin
                if (ideal >= 255.0) begin
                    check(count === 8'd255, "count is not 255 for a window past 254 cycles");
                    check(pass === 1'b0, "pass is set on a full count");
                end else begin
                    check(count > ideal - 1.0 && count < ideal + 1.0,
                          "count is not the ideal count rounded down or up");
                    edge_case = in_window(ideal - 1.0) != in_window(ideal + 1.0);
                    want_pass = edge_case ? in_window(count) : in_window(ideal);
                    check(pass === want_pass, "pass does not follow the window");
                end
            end
            EXACT: begin
                check(count === $rtoi(ideal), "count is not the exact count");
                check(pass === in_window(ideal), "pass does not follow the window");
            end
            WATCHDOG: begin
                check(count === 8'd0 && pass === 1'b0, "a stall left a count or a pass");
                // two synchroniser cycles, one in IDLE, and 1024 cycles without an edge
                if (rises == 0 && period_ns == 0.0)
                    check(cycles >= 1024 && cycles <= 1030, "the watchdog did not wait 1024 cycles");
            end
            FULL: begin
                check(count === 8'd255 && pass === 1'b0, "an unfinished window is not a full count");
            end
        endcase

        // With no enable pulse the first rise comes after the FSM has left IDLE, so it is
        // edge 1, and done follows edge 33 by the three clock cycles of the two
        // synchroniser flops and the FSM register.
        if ((ending == WINDOW || ending == EXACT) && hold_ns == 0.0 && ideal < 254.0) begin
            lag_ns = done_ns - (first_ns + 32.0 * period_ns);
            check(lag_ns > 2.0 * CLOCK_NS && lag_ns <= 3.0 * CLOCK_NS, "the window did not close at edge 33");
        end

        // results are held while enable is low
        held_count = count;
        held_done = done;
        held_pass = pass;
        enable = 1'b0;
        osc_run++;
        osc_out = 1'b0;
        repeat (40) @(posedge clk);
        #1;
        check(count === held_count && done === held_done && pass === held_pass,
              "results changed while enable was low");
    endtask

    // enable falls during the skip, and the next enable starts a whole measurement
    task automatic interrupted(input real period_ns);
        real first_ns;
        $display("case enable drops during the skip: period %.3f ns", period_ns);
        @(posedge clk);
        clock_edge = $realtime;
        #10 enable = 1'b1;
        osc_run++;
        first_ns = clock_edge + 213.7;
        fork
            oscillate(osc_run, 0.0, first_ns, period_ns, 0);
        join_none
        #(first_ns + 10.5 * period_ns - $realtime) enable = 1'b0;
        repeat (200) @(posedge clk);
        #1;
        $display("  count %0d, done %b, pass %b with enable low", count, done, pass);
        check(done === 1'b0 && pass === 1'b0 && count === 8'd0, "a dropped enable finished a count");
        osc_run++;
        osc_out = 1'b0;
        measure("enable again after the drop", WINDOW, period_ns, 21.1);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // inside the window, clear of its edges: pass
        measure("2.000 MHz", EXACT, 500.0, 1.3);
        measure("2.000 MHz", EXACT, 500.0, 37.1);
        measure("1.99366 MHz", WINDOW, 501.59, 1.3);
        measure("1.99366 MHz", WINDOW, 501.59, 13.7);
        measure("1.99366 MHz", WINDOW, 501.59, 36.9);
        measure("1.99366 MHz", WINDOW, 501.59, 48.2);
        measure("2.07004 MHz", WINDOW, 483.08, 5.5);
        measure("2.07004 MHz", WINDOW, 483.08, 30.2);
        measure("1.92002 MHz", WINDOW, 520.83, 5.5);
        measure("1.92002 MHz", WINDOW, 520.83, 30.2);
        measure("2.04128 MHz", WINDOW, 489.89, 44.4);

        // outside the window: no pass
        measure("2.20000 MHz", WINDOW, 454.545, 3.3);
        measure("2.20000 MHz", WINDOW, 454.545, 27.9);
        measure("2.49813 MHz", WINDOW, 400.3, 11.1);
        measure("3.10000 MHz", WINDOW, 322.581, 41.7);
        measure("1.85000 MHz", WINDOW, 540.541, 3.3);
        measure("1.85000 MHz", WINDOW, 540.541, 27.9);
        measure("1.60333 MHz", WINDOW, 623.7, 19.9);

        // One count from each band edge. 16 periods of these are whole numbers of
        // clock periods, so each count is exact at every phase, half a count from
        // either rounding boundary.
        measure("2.10526 MHz, count 152", EXACT, 475.0, 1.3);
        measure("2.10526 MHz, count 152", EXACT, 475.0, 23.8);
        measure("2.10526 MHz, count 152", EXACT, 475.0, 47.6);
        measure("2.09150 MHz, count 153", EXACT, 478.125, 1.3);
        measure("2.09150 MHz, count 153", EXACT, 478.125, 23.8);
        measure("2.09150 MHz, count 153", EXACT, 478.125, 47.6);
        measure("1.90476 MHz, count 168", EXACT, 525.0, 1.3);
        measure("1.90476 MHz, count 168", EXACT, 525.0, 23.8);
        measure("1.90476 MHz, count 168", EXACT, 525.0, 47.6);
        measure("1.89349 MHz, count 169", EXACT, 528.125, 1.3);
        measure("1.89349 MHz, count 169", EXACT, 528.125, 23.8);
        measure("1.89349 MHz, count 169", EXACT, 528.125, 47.6);

        // Ideal counts 152.6 and 168.4 read either way with the phase; pass must
        // follow the count that is reported.
        measure("2.09699 MHz, ideal 152.6", WINDOW, 476.875, 1.3);
        measure("2.09699 MHz, ideal 152.6", WINDOW, 476.875, 17.9);
        measure("2.09699 MHz, ideal 152.6", WINDOW, 476.875, 31.1);
        measure("2.09699 MHz, ideal 152.6", WINDOW, 476.875, 46.3);
        measure("1.90024 MHz, ideal 168.4", WINDOW, 526.25, 1.3);
        measure("1.90024 MHz, ideal 168.4", WINDOW, 526.25, 17.9);
        measure("1.90024 MHz, ideal 168.4", WINDOW, 526.25, 31.1);
        measure("1.90024 MHz, ideal 168.4", WINDOW, 526.25, 46.3);

        // the enable pulse: osc_out high for 2.6 us after enable, then oscillating
        measure("enable pulse, 1.99366 MHz", WINDOW, 501.59, 9.4, 2600.0);
        measure("enable pulse, 1.99366 MHz, osc_out high before enable", WINDOW, 501.59, 33.3,
                2600.0, 1'b1);
        measure("enable pulse, 2.09150 MHz", EXACT, 478.125, 14.2, 2600.0);
        measure("enable pulse, 2.20000 MHz", WINDOW, 454.545, 26.6, 2600.0, 1'b1);

        // stalled oscillator: the watchdog ends the skip with count 0
        measure("stalled low from enable", WATCHDOG, 0.0, 0.0);
        measure("stalled high after the enable pulse", WATCHDOG, 0.0, 0.0, 1.0e9);
        measure("stalled after 5 rises", WATCHDOG, 501.59, 7.7, 0.0, 1'b0, 5);
        measure("16.67 kHz, slower than the watchdog", WATCHDOG, 60000.0, 7.7);

        // very slow: the window saturates at 255
        measure("1.24797 MHz, ideal 256.4", WINDOW, 801.3, 12.3);
        measure("0.99970 MHz", WINDOW, 1000.3, 12.3);
        measure("0.30000 MHz", WINDOW, 3333.33, 38.8);
        measure("1.26183 MHz, ideal 253.6", WINDOW, 792.5, 12.3);
        measure("stalled inside the window, after 20 rises", FULL, 501.59, 7.7, 0.0, 1'b0, 20);

        interrupted(501.59);

        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench is a failure, not a pass
    initial begin
        #20ms;
        $display("  FAIL the bench did not finish in 20 ms");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
