// Period counter reset test
`timescale 1ns / 1ps

module counter_reset_tb;

    localparam real CLOCK_NS = 50.0;

    logic       clk     = 1'bx;
    logic       rst_n   = 1'bx;
    logic       enable  = 1'bx;
    logic       osc_out = 1'bx;
    logic [7:0] count;
    logic       done;
    logic       pass;

    bit  clock_on = 1'b0;
    bit  osc_on   = 1'b0;
    // one count for each output bit found X or Z at each sample
    int  unknown_outputs = 0;
    int  samples = 0;

    period_counter dut (.*);

    // 20 MHz once started, from whatever level clk had
    always #(CLOCK_NS / 2.0) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    // 1.99366 MHz on osc_out while osc_on is set
    always begin
        wait (osc_on);
        #250.795 osc_out = 1'b1;
        #250.795 osc_out = 1'b0;
    end

    // The reset is asynchronous, so the outputs must be known while rst_n is low
    // whatever clk and the inputs do, and from the first clock edge after release.
    task automatic sample(input string where);
        logic [9:0] outputs;
        outputs = {pass, done, count};
        samples++;
        for (int b = 0; b < 10; b++)
            if ($isunknown(outputs[b])) unknown_outputs++;
        if ($isunknown(outputs))
            $display("  unknown outputs %b, %s, %.3f ns", outputs, where, $realtime);
    endtask

    task automatic cycles(input int n, input string where);
        repeat (n) begin
            @(posedge clk);
            #1 sample(where);
        end
    endtask

    initial begin
        // reset from power-up, clk and inputs unknown
        $display("reset: clk, enable and osc_out unknown while rst_n is low");
        #10 rst_n = 1'b0;
        #1 sample("reset, all inputs X");
        #10 enable = 1'bz;
        osc_out = 1'bz;
        #1 sample("reset, enable and osc_out Z");
        clk = 1'b1;
        #1 sample("reset, clk from X to 1");
        clk = 1'bx;
        #1 sample("reset, clk from 1 to X");
        enable = 1'bx;
        osc_out = 1'bx;
        clk = 1'b0;
        #5 clock_on = 1'b1;
        repeat (12) begin
            @(clk);
            #1 sample("reset, clk running, inputs X");
        end
        osc_on = 1'b1;
        enable = 1'b1;
        repeat (12) begin
            @(clk);
            #1 sample("reset, clk running, enable high, osc_out running");
        end
        osc_on = 1'b0;

        // release with the inputs known, between clock edges
        $display("reset: release with enable and osc_out low");
        @(negedge clk);
        #3 enable = 1'b0;
        osc_out = 1'b0;
        rst_n = 1'b1;
        #1 sample("release");
        cycles(64, "after release, inputs low");

        // a whole measurement, then a second one cut by an asynchronous reset
        $display("reset: a measurement after release");
        enable = 1'b1;
        osc_on = 1'b1;
        cycles(420, "measuring");
        $display("  count %0d, done %b, pass %b", count, done, pass);
        enable = 1'b0;
        cycles(8, "enable low after the measurement");
        enable = 1'b1;
        cycles(200, "second measurement");
        $display("reset: rst_n falls during the second measurement");
        #7 rst_n = 1'b0;
        #1 sample("reset in the middle of a measurement");
        cycles(4, "reset held, clk running, enable high");
        osc_on = 1'b0;
        @(negedge clk);
        enable = 1'b0;
        osc_out = 1'b0;
        #11 rst_n = 1'b1;
        cycles(64, "after the second release");

        $display("reset: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
