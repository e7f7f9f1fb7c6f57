module ctrl_sequencer (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       wide_seen,
    input  logic       window_done,
    input  logic [7:0] window_count,
    input  logic       override,
    input  logic [2:0] override_band,
    input  logic       hold,
    input  logic       restart,
    input  logic [7:0] handover_length,
    input  logic       lol_clear,
    output logic       window_restart,
    output logic [2:0] band,
    output logic       fll_en,
    output logic       dz_en,
    output logic       ss_en,
    output logic       preset,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic [3:0] state_code,
    output logic [1:0] failed_acquisitions,
    output logic       failed_search,
    output logic       override_pending
);

    localparam logic [7:0] TARGET     = 8'd64;
    localparam logic [7:0] KEEP_ABOVE = 8'd60;
    localparam logic [7:0] BAND0_MIN  = 8'd57;
    localparam logic [7:0] BAND7_MAX  = 8'd72;
    // the ring's fixed share settles through its filter bypass in the preset, to 1% in 103 cycles at ss
    localparam int PRESET_SETTLE = 128;
    localparam int RETRY_SETTLE  = 16;
    localparam int STEP_CYCLES   = 4;
    localparam int QUIET_ACQUIRE = 64;
    localparam int QUIET_LOCK    = 128;
    localparam int ATTEMPT_LIMIT = 512;
    localparam int HELD          = 1024;

    typedef enum logic [3:0] {
        PRESET      = 4'd0,
        STEP_WAIT   = 4'd1,
        STEP_COUNT  = 4'd2,
        CHECK_WAIT  = 4'd3,
        CHECK_COUNT = 4'd4,
        ACQUIRE     = 4'd5,
        HANDOVER    = 4'd6,
        LOCKING     = 4'd7,
        LOCKED      = 4'd8,
        RETRY       = 4'd9,
        FAIL        = 4'd10
    } state_t;

    state_t      state;
    logic [10:0] timer;
    logic [9:0]  attempt_timer;
    logic [7:0]  quiet;
    logic [1:0]  exact_run;
    logic [1:0]  step;
    logic [1:0]  attempts;
    logic        searches;
    logic        used_override;
    logic [2:0]  used_band;

    logic window_exact;
    logic window_wrong;
    logic acquired;
    logic attempt_end;
    logic out_of_range;
    logic acquisition_start;

    assign window_exact = window_done && window_count == TARGET;
    assign window_wrong = window_done && window_count != TARGET;
    assign state_code = state;
    assign failed_acquisitions = attempts;
    assign failed_search = searches;

    // an override written after the last preset acts only at the next one
    assign override_pending = override != used_override || (override && override_band != used_band);

    assign acquired = exact_run >= 2'd2 && quiet >= 8'(QUIET_ACQUIRE) && !wide_seen && !window_wrong;

    // An attempt ends on a timeout, or on a wide flag or a wrong count in the handover
    // settle or in sub-sampling mode. A return from the handover counts as a failed
    // attempt, so that a loop that keeps slipping there still ends in a new search.
    always_comb begin
        case (state)
            ACQUIRE:  attempt_end = !acquired && attempt_timer == 10'(ATTEMPT_LIMIT - 1);
            HANDOVER: attempt_end = wide_seen || window_wrong;
            LOCKING:  attempt_end = wide_seen || window_wrong || attempt_timer == 10'(ATTEMPT_LIMIT - 1);
            LOCKED:   attempt_end = wide_seen || window_wrong;
            default:  attempt_end = 1'b0;
        endcase
    end

    // the extreme bands cannot reach a target beyond their fine range
    assign out_of_range = (band == 3'd0 && window_count < BAND0_MIN) ||
                          (band == 3'd7 && window_count > BAND7_MAX);

    // preset released and charge pump on, after the preset with a band override, the band check or a retry
    always_comb begin
        case (state)
            PRESET:      acquisition_start = override && timer == 11'(PRESET_SETTLE - 1);
            CHECK_COUNT: acquisition_start = window_done && !out_of_range;
            RETRY:       acquisition_start = timer == 11'(RETRY_SETTLE - 1);
            default:     acquisition_start = 1'b0;
        endcase
    end

    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state          <= PRESET;
            timer          <= '0;
            attempt_timer  <= '0;
            quiet          <= '0;
            exact_run      <= '0;
            step           <= '0;
            attempts       <= '0;
            searches       <= 1'b0;
            used_override  <= 1'b0;
            used_band      <= '0;
            window_restart <= 1'b0;
            band           <= '0;
            fll_en         <= 1'b0;
            dz_en          <= 1'b0;
            ss_en          <= 1'b0;
            preset         <= 1'b1;
            locked         <= 1'b0;
            lol            <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            window_restart <= 1'b0;
            timer          <= timer + 11'd1;
            if (state == ACQUIRE || state == LOCKING)
                attempt_timer <= attempt_timer + 10'd1;

            // qualification counters
            if (wide_seen)
                quiet <= '0;
            else if (quiet != 8'hff)
                quiet <= quiet + 8'd1;
            if (window_exact && exact_run != 2'd3)
                exact_run <= exact_run + 2'd1;
            else if (window_wrong)
                exact_run <= '0;

            if (lol_clear)
                lol <= 1'b0;

            if (restart) begin
                state    <= PRESET;
                timer    <= '0;
                attempts <= '0;
                searches <= 1'b0;
                band     <= '0;
                fll_en   <= 1'b0;
                dz_en    <= 1'b0;
                ss_en    <= 1'b0;
                preset   <= 1'b1;
                locked   <= 1'b0;
                cal_fail <= 1'b0;
            end else if (attempt_end) begin
                locked        <= 1'b0;
                dz_en         <= 1'b0;
                ss_en         <= 1'b0;
                attempt_timer <= '0;
                quiet         <= '0;
                exact_run     <= '0;
                if (state == LOCKED)
                    lol <= 1'b1;

                // three failed attempts end a search, and a second failed search ends it all
                if (attempts == 2'd2) begin
                    attempts <= '0;
                    timer    <= '0;
                    preset   <= 1'b1;
                    fll_en   <= 1'b0;
                    band     <= '0;
                    if (searches) begin
                        state    <= FAIL;
                        cal_fail <= 1'b1;
                    end else begin
                        searches <= 1'b1;
                        state    <= PRESET;
                    end
                end else begin
                    attempts <= attempts + 2'd1;
                    if (state == ACQUIRE) begin
                        state  <= RETRY;
                        timer  <= '0;
                        preset <= 1'b1;
                        fll_en <= 1'b0;
                    end else begin
                        state <= ACQUIRE;
                    end
                end
            end else begin
                case (state)

                    // vctrl held at vmid
                    PRESET: begin
                        if (timer == 11'(PRESET_SETTLE - 1)) begin
                            timer         <= '0;
                            used_override <= override;
                            used_band     <= override_band;
                            if (override) begin
                                band  <= override_band;
                            end else begin
                                band  <= 3'b100;
                                step  <= 2'd2;
                                state <= STEP_WAIT;
                            end
                        end
                    end

                    // band search, one bit a step from the top
                    STEP_WAIT: begin
                        if (timer == 11'(STEP_CYCLES - 1)) begin
                            window_restart <= 1'b1;
                            state          <= STEP_COUNT;
                        end
                    end

                    STEP_COUNT: begin
                        if (window_done) begin
                            timer <= '0;
                            if (window_count <= KEEP_ABOVE)
                                band[step] <= 1'b0;
                            if (step == 2'd0) begin
                                state <= CHECK_WAIT;
                            end else begin
                                band[step - 2'd1] <= 1'b1;
                                step  <= step - 2'd1;
                                state <= STEP_WAIT;
                            end
                        end
                    end

                    CHECK_WAIT: begin
                        if (timer == 11'(STEP_CYCLES - 1)) begin
                            window_restart <= 1'b1;
                            state          <= CHECK_COUNT;
                        end
                    end

                    CHECK_COUNT: begin
                        if (window_done) begin
                            timer <= '0;
                            if (out_of_range) begin
                                state    <= FAIL;
                                cal_fail <= 1'b1;
                            end
                        end
                    end

                    // charge pump through the pfd, no dead zone
                    ACQUIRE: begin
                        if (acquired) begin
                            state <= HANDOVER;
                            timer <= '0;
                        end
                    end

                    // The logic cannot see the pump's residual current Icp*theta/Tref.
                    // It waits handover_length*4 further cycles with no wide flag and
                    // exact counts, so that the filter's slow integral tail has brought
                    // theta near zero before the pump's proportional step is lost.
                    HANDOVER: begin
                        if (!hold && timer[10:2] >= {1'b0, handover_length}) begin
                            state         <= LOCKING;
                            timer         <= '0;
                            dz_en         <= 1'b1;
                            ss_en         <= 1'b1;
                            quiet         <= '0;
                            exact_run     <= '0;
                            attempt_timer <= '0;
                        end
                    end

                    // lock qualification in sub-sampling mode
                    LOCKING: begin
                        if (quiet >= 8'(QUIET_LOCK) && exact_run >= 2'd2) begin
                            state  <= LOCKED;
                            locked <= 1'b1;
                            timer  <= '0;
                        end
                    end

                    // a lock held long enough forgets earlier failures
                    LOCKED: begin
                        if (timer == 11'(HELD - 1)) begin
                            attempts <= '0;
                            searches <= 1'b0;
                        end
                    end

                    // preset held until acquisition_start
                    RETRY: begin
                    end

                    // preset held, both pumps off
                    FAIL: begin
                        preset   <= 1'b1;
                        fll_en   <= 1'b0;
                        dz_en    <= 1'b0;
                        ss_en    <= 1'b0;
                        cal_fail <= 1'b1;
                    end

                    default: state <= FAIL;
                endcase

                if (acquisition_start) begin
                    state         <= ACQUIRE;
                    preset        <= 1'b0;
                    fll_en        <= 1'b1;
                    attempt_timer <= '0;
                    quiet         <= '0;
                    exact_run     <= '0;
                end
            end
        end
    end

endmodule
