// Period counter
module period_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       osc_out,
    output logic [7:0] count,
    output logic       done,
    output logic       pass
);

    localparam int unsigned SKIP_PERIODS  = 16;
    localparam int unsigned COUNT_PERIODS = 16;
    localparam logic [7:0]  COUNT_LOW     = 8'd153;
    localparam logic [7:0]  COUNT_HIGH    = 8'd168;
    localparam logic [7:0]  COUNT_FULL    = 8'd255;

    // Start-up before the first edge can take 15 us, so the watchdog waits 51.2 us.
    localparam logic [9:0]  STALL_LIMIT   = 10'd1023;

    typedef enum logic [1:0] {IDLE, SKIP, MEASURE, FINISHED} state_t;

    logic [1:0] osc_sync;
    logic       osc_last;
    logic [1:0] enable_sync;
    logic       rise;
    state_t     state;
    logic [4:0] periods;
    logic [7:0] cycles;
    logic [9:0] stall;

    // synchronise osc_out and enable into the clock domain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_sync    <= 2'b00;
            osc_last    <= 1'b0;
            enable_sync <= 2'b00;
        end else begin
            osc_sync    <= {osc_sync[0], osc_out};
            osc_last    <= osc_sync[1];
            enable_sync <= {enable_sync[0], enable};
        end
    end

    assign rise = osc_sync[1] & ~osc_last;

    // skip the settling periods, then count clock cycles over the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            periods <= '0;
            cycles  <= '0;
            stall   <= '0;
            count   <= '0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (!enable_sync[1]) begin
            state   <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state   <= SKIP;
                    periods <= '0;
                    stall   <= '0;
                    count   <= '0;
                    done    <= 1'b0;
                    pass    <= 1'b0;
                end

                SKIP: begin
                    if (rise) begin
                        stall <= '0;
                        if (periods == SKIP_PERIODS) begin
                            state   <= MEASURE;
                            periods <= 5'd1;
                            cycles  <= '0;
                        end else begin
                            periods <= periods + 5'd1;
                        end
                    end else if (stall == STALL_LIMIT) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        stall <= stall + 10'd1;
                    end
                end

                MEASURE: begin
                    if (rise && periods == COUNT_PERIODS) begin
                        state <= FINISHED;
                        count <= cycles + 8'd1;
                        done  <= 1'b1;
                        pass  <= (cycles + 8'd1 >= COUNT_LOW) && (cycles + 8'd1 <= COUNT_HIGH);
                    end else if (cycles == COUNT_FULL - 8'd1) begin
                        state <= FINISHED;
                        count <= COUNT_FULL;
                        done  <= 1'b1;
                    end else begin
                        cycles <= cycles + 8'd1;
                        if (rise)
                            periods <= periods + 5'd1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
