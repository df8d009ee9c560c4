// Park, range and wake sequencer for the dattap input stage.

module dattap_seq #(
    parameter int PARK_CYCLES = 164,  // 5 ms, long because the reset switch is weak at ss_cold
    parameter int RANGE_LEAD  = 2,
    parameter int WAKE_CYCLES = 164   // 5 ms
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    input  logic refresh,
    output logic reset,
    output logic range,
    output logic ready
);

    localparam int LONGEST = (PARK_CYCLES > WAKE_CYCLES)
                           ? ((PARK_CYCLES > RANGE_LEAD) ? PARK_CYCLES : RANGE_LEAD)
                           : ((WAKE_CYCLES > RANGE_LEAD) ? WAKE_CYCLES : RANGE_LEAD);
    localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    localparam logic [COUNT_WIDTH-1:0] LEAD_LAST = COUNT_WIDTH'(RANGE_LEAD - 1);
    localparam logic [COUNT_WIDTH-1:0] PARK_LAST = COUNT_WIDTH'(PARK_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] WAKE_LAST = COUNT_WIDTH'(WAKE_CYCLES - 1);

    typedef enum logic [1:0] {
        LEAD,  // reset high, range about to change
        PARK,  // reset high
        WAKE,  // reset low, ready low
        IDLE
    } phase_t;

    phase_t                 phase;
    logic [COUNT_WIDTH-1:0] count;
    logic                   refresh_pending;  // taken during a park

    // RESET SYNCHRONISER
    logic [1:0] rst_sync;
    logic       rst_n_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_n_sync = rst_sync[1];

    // REFRESH CAPTURE
    // Refresh clocks the flag itself, so a pulse of any width is caught. The flag is held clear
    // for the cycle after its edge is taken, and an edge within that cycle is absorbed into the
    // request just taken. Its park still releases more than 162 cycles after that edge.
    logic refresh_flag;
    logic refresh_clear;
    logic flag_reset_n;

    assign flag_reset_n = rst_n_sync & ~refresh_clear;

    always_ff @(posedge refresh or negedge flag_reset_n) begin
        if (!flag_reset_n) refresh_flag <= 1'b0;
        else               refresh_flag <= 1'b1;
    end

    // INPUT SYNCHRONISERS
    logic [1:0] range_sync;
    logic [1:0] refresh_sync;
    logic       refresh_last;
    logic       range_wanted;
    logic       refresh_rise;

    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            range_sync    <= 2'b00;
            refresh_sync  <= 2'b00;
            refresh_last  <= 1'b0;
            refresh_clear <= 1'b0;
        end else begin
            range_sync    <= {range_sync[0], range_req};
            refresh_sync  <= {refresh_sync[0], refresh_flag};
            refresh_last  <= refresh_sync[1];
            refresh_clear <= refresh_rise;
        end
    end

    assign range_wanted = range_sync[1];
    assign refresh_rise = refresh_sync[1] & ~refresh_last;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            phase <= PARK;
            count <= '0;
            reset <= 1'b1;
            range <= 1'b0;
            ready <= 1'b0;
            refresh_pending <= 1'b0;
        end else begin
            if (refresh_rise) refresh_pending <= 1'b1;

            case (phase)
                LEAD: begin
                    count <= count + 1'b1;
                    if (count == LEAD_LAST) begin
                        range <= ~range;
                        phase <= PARK;
                        count <= '0;
                    end
                end

                PARK: begin
                    count <= count + 1'b1;
                    if (count == PARK_LAST) begin
                        reset <= 1'b0;
                        phase <= WAKE;
                        count <= '0;
                    end
                end

                // Requests are compared only here, so one that arrives during a park is served after it.
                // A range park also serves a refresh pending when it begins, since its park is as long.
                default: begin
                    if (range_wanted != range) begin
                        reset <= 1'b1;
                        ready <= 1'b0;
                        phase <= LEAD;
                        count <= '0;
                        refresh_pending <= 1'b0;
                    end else if (refresh_rise || refresh_pending) begin
                        reset <= 1'b1;
                        ready <= 1'b0;
                        phase <= PARK;
                        count <= '0;
                        refresh_pending <= 1'b0;
                    end else if (phase == WAKE) begin
                        count <= count + 1'b1;
                        if (count == WAKE_LAST) begin
                            ready <= 1'b1;
                            phase <= IDLE;
                        end
                    end
                end
            endcase
        end
    end

endmodule
