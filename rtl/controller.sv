// Converter controller

module controller (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    input  logic       chk,
    output logic       phi,
    output logic       run,
    output logic       check,
    output logic       tapsel,
    output logic       active,
    output logic       disch,
    output logic [8:0] en1,
    output logic [8:0] en2
);

    typedef enum logic [2:0] {
        WAKE        = 3'd0,
        CHECK_THIRD = 3'd1,
        CHECK_HALF  = 3'd2,
        CHANGE_OUT  = 3'd3,
        CHANGE_IN   = 3'd4,
        REGULATE    = 3'd5,
        PRECHARGE   = 3'd6,
        SOLO        = 3'd7
    } state_t;

    typedef enum logic [1:0] {
        NONE       = 2'd0,
        THIRD      = 2'd1,
        HALF       = 2'd2,
        TWO_THIRDS = 2'd3
    } ratio_t;

    localparam int WAKE_QUARTERS    = 48;
    localparam int CHECK_QUARTERS   = 8;
    localparam int PRECHARGE_CYCLES = 6;
    localparam int STEP_UP_CYCLES   = 4;
    localparam int WINDOW_QUARTERS  = 128;
    localparam int WINDOW_MOST_RUNS = 48;

    // Switch sets, bit 8 is switch A and bit 0 is switch I
    //                                       ABCDEFGHI
    localparam logic [8:0] THIRD_P1    = 9'b101010000;
    localparam logic [8:0] THIRD_P2    = 9'b000001111;
    localparam logic [8:0] HALF_P1     = 9'b110110000;
    localparam logic [8:0] HALF_P2     = 9'b000001111;
    localparam logic [8:0] TWO_P1      = 9'b110110000;
    localparam logic [8:0] TWO_P2      = 9'b001001001;
    localparam logic [8:0] SOLO_P1     = 9'b100100000;
    localparam logic [8:0] SOLO_P2     = 9'b000001010;

    // State
    logic       release_sync;
    logic       cmp_sampled, cmp_previous;
    logic       chk_first, chk_synced;
    state_t     state;
    ratio_t     ratio;
    logic [1:0] quarter;
    logic [5:0] timer;
    logic       cycle_clean;
    logic [1:0] full_cycles;
    logic [6:0] window;
    logic [5:0] window_runs;
    logic       checking, step_down, third_passed, lift;

    // Next state
    state_t     state_next;
    ratio_t     ratio_next;
    logic [1:0] quarter_next;
    logic [5:0] timer_next;
    logic       clean_next;
    logic [1:0] full_next;
    logic [6:0] window_next;
    logic [5:0] runs_next;
    logic       checking_next, step_down_next, third_next, lift_next;
    logic       phi_next, run_next, check_next, tapsel_next, disch_next;
    logic [8:0] en1_next, en2_next;

    logic running, ran, idle, wrap, fell, broken, step_up, window_end;
    logic [6:0] window_total;

    always_comb begin
        running = state == REGULATE || state == PRECHARGE || state == SOLO;
        ran     = running && cmp_sampled;
        idle    = running && !cmp_sampled;
        wrap    = ran && quarter == 2'd3;
        fell    = cmp_previous && !cmp_sampled;

        // Find unused combinations, which restart the wake-up sequence
        broken = ((state == CHANGE_OUT || state == CHANGE_IN || running) && ratio == NONE)
              || ((state == PRECHARGE || state == SOLO) && ratio != HALF);

        state_next     = state;
        ratio_next     = ratio;
        quarter_next   = quarter;
        timer_next     = timer;
        clean_next     = cycle_clean;
        full_next      = full_cycles;
        window_next    = window;
        runs_next      = window_runs;
        checking_next  = checking;
        step_down_next = step_down;
        third_next     = third_passed;
        lift_next      = lift;

        // Advance the divider on a running quarter
        if (ran)
            quarter_next = quarter + 2'd1;

        // Track full cycles for the step up
        if (idle) begin
            clean_next = 1'b0;
            full_next  = 2'd0;
        end else if (wrap) begin
            clean_next = 1'b1;
            full_next  = cycle_clean ? full_cycles + 2'd1 : 2'd0;
        end
        step_up = wrap && cycle_clean && full_cycles == 2'(STEP_UP_CYCLES - 1)
               && (state == REGULATE || state == SOLO) && ratio != TWO_THIRDS;

        // Count the idle window
        window_total = 7'(window_runs) + 7'(ran);
        window_end   = 1'b0;
        if (state == REGULATE && !checking && !step_down) begin
            window_next = window + 7'd1;
            if (ran && window_runs != 6'd63)
                runs_next = window_runs + 6'd1;
            if (window == 7'(WINDOW_QUARTERS - 1)) begin
                window_end = 1'b1;
                runs_next  = 6'd0;
            end
        end

        case (state)
            WAKE: begin
                ratio_next = NONE;
                timer_next = timer + 6'd1;
                if (timer >= 6'(WAKE_QUARTERS - 1)) begin
                    state_next = CHECK_THIRD;
                    timer_next = 6'd0;
                end
            end

            CHECK_THIRD: begin
                timer_next = timer + 6'd1;
                if (timer >= 6'(CHECK_QUARTERS - 1)) begin
                    third_next = chk_synced;
                    state_next = CHECK_HALF;
                    timer_next = 6'd0;
                end
            end

            CHECK_HALF: begin
                timer_next = timer + 6'd1;
                if (timer >= 6'(CHECK_QUARTERS - 1)) begin
                    if (third_passed)
                        ratio_next = THIRD;
                    else
                        ratio_next = ratio_t'({1'b1, !chk_synced});
                    lift_next  = 1'b0;
                    state_next = CHANGE_OUT;
                    timer_next = 6'd0;
                end
            end

            CHANGE_OUT: begin
                state_next   = CHANGE_IN;
                quarter_next = 2'd0;
            end

            CHANGE_IN: begin
                if (lift)
                    state_next = PRECHARGE;
                else
                    state_next = REGULATE;
                quarter_next   = 2'd0;
                timer_next     = 6'd0;
                clean_next     = 1'b1;
                full_next      = 2'd0;
                window_next    = 7'd0;
                runs_next      = 6'd0;
                checking_next  = 1'b0;
                step_down_next = 1'b0;
            end

            REGULATE: begin
                // Start a check of the lower tap after a quiet window
                if (window_end && ratio != THIRD && window_total <= 7'(WINDOW_MOST_RUNS)) begin
                    checking_next = 1'b1;
                    timer_next    = 6'd0;
                end

                // End the check and keep its result for the next cycle boundary
                if (checking) begin
                    timer_next = timer + 6'd1;
                    if (timer >= 6'(CHECK_QUARTERS - 1)) begin
                        checking_next  = 1'b0;
                        step_down_next = chk_synced;
                        timer_next     = 6'd0;
                    end
                end

                // Change the ratio at the cycle boundary, a step up first
                if (step_up) begin
                    ratio_next     = ratio_t'(ratio + 2'd1);
                    lift_next      = 1'b0;
                    checking_next  = 1'b0;
                    step_down_next = 1'b0;
                    state_next     = CHANGE_OUT;
                end else if (wrap && step_down) begin
                    step_down_next = 1'b0;
                    if (ratio != THIRD) begin
                        ratio_next = ratio_t'(ratio - 2'd1);
                        lift_next  = ratio == TWO_THIRDS;
                        state_next = CHANGE_OUT;
                    end
                end
            end

            // Count the precharge in cycles, with no step up and no window
            PRECHARGE: begin
                clean_next = 1'b1;
                full_next  = 2'd0;
                if (wrap) begin
                    timer_next = timer + 6'd1;
                    if (timer >= 6'(PRECHARGE_CYCLES - 1)) begin
                        state_next = SOLO;
                        lift_next  = 1'b0;
                        timer_next = 6'd0;
                    end
                end
            end

            // Run CF1 alone until the sampled CMP falls or four full cycles show
            // a load that CF1 alone cannot carry; either way the whole 1/2 set follows,
            // because a step to 2/3 here returns at the next idle window and never settles
            SOLO: begin
                if (step_up || fell) begin
                    state_next  = REGULATE;
                    clean_next  = 1'b1;
                    full_next   = 2'd0;
                    window_next = 7'd0;
                    runs_next   = 6'd0;
                end
            end

            default: state_next = WAKE;
        endcase

        // Hold the wake-up start until ACTIVE is set
        if (broken || !active) begin
            state_next     = WAKE;
            ratio_next     = NONE;
            quarter_next   = 2'd0;
            timer_next     = 6'd0;
            clean_next     = 1'b1;
            full_next      = 2'd0;
            window_next    = 7'd0;
            runs_next      = 6'd0;
            checking_next  = 1'b0;
            step_down_next = 1'b0;
            third_next     = 1'b0;
            lift_next      = 1'b0;
        end

        // Decode the registered outputs from the next state
        run_next    = state_next == REGULATE || state_next == PRECHARGE || state_next == SOLO;
        phi_next    = (run_next || state_next == CHANGE_IN) && quarter_next < 2'd2;
        check_next  = state_next == CHECK_THIRD || state_next == CHECK_HALF
                   || (state_next == REGULATE && checking_next);
        tapsel_next = state_next == CHECK_HALF
                   || (state_next == REGULATE && checking_next && ratio_next == TWO_THIRDS);
        disch_next  = state_next == WAKE && release_sync;

        // The old set stays through the first quarter of a change
        en1_next = 9'd0;
        en2_next = 9'd0;
        if (state_next == CHANGE_OUT) begin
            en1_next = en1;
            en2_next = en2;
        end else if (state_next == SOLO) begin
            en1_next = SOLO_P1;
            en2_next = SOLO_P2;
        end else if (state_next == PRECHARGE || (state_next == CHANGE_IN && lift_next)) begin
            en1_next = HALF_P1;
        end else if (state_next == CHANGE_IN || state_next == REGULATE) begin
            case (ratio_next)
                THIRD:      begin en1_next = THIRD_P1; en2_next = THIRD_P2; end
                HALF:       begin en1_next = HALF_P1;  en2_next = HALF_P2;  end
                TWO_THIRDS: begin en1_next = TWO_P1;   en2_next = TWO_P2;   end
                default:    ;
            endcase
        end
    end

    // Release from power-down through two flops, the second being ACTIVE
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 1'b0;
        else
            release_sync <= 1'b1;
    end

    // Take CHK through two flops, since the tap has settled for six quarters when a check reads it
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            chk_first  <= 1'b0;
            chk_synced <= 1'b0;
        end else begin
            chk_first  <= chk;
            chk_synced <= chk_first;
        end
    end

    // CMP takes one flop only, because a second would make the counters lag the stage
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            cmp_sampled  <= 1'b0;
            cmp_previous <= 1'b0;
            state        <= WAKE;
            ratio        <= NONE;
            quarter      <= 2'd0;
            timer        <= 6'd0;
            cycle_clean  <= 1'b1;
            full_cycles  <= 2'd0;
            window       <= 7'd0;
            window_runs  <= 6'd0;
            checking     <= 1'b0;
            step_down    <= 1'b0;
            third_passed <= 1'b0;
            lift         <= 1'b0;
            phi          <= 1'b0;
            run          <= 1'b0;
            check        <= 1'b0;
            tapsel       <= 1'b0;
            active       <= 1'b0;
            disch        <= 1'b0;
            en1          <= 9'd0;
            en2          <= 9'd0;
        end else begin
            cmp_sampled  <= active && cmp;
            cmp_previous <= active && cmp_sampled;
            state        <= state_next;
            ratio        <= ratio_next;
            quarter      <= quarter_next;
            timer        <= timer_next;
            cycle_clean  <= clean_next;
            full_cycles  <= full_next;
            window       <= window_next;
            window_runs  <= runs_next;
            checking     <= checking_next;
            step_down    <= step_down_next;
            third_passed <= third_next;
            lift         <= lift_next;
            phi          <= phi_next;
            run          <= run_next;
            check        <= check_next;
            tapsel       <= tapsel_next;
            active       <= release_sync;
            disch        <= disch_next;
            en1          <= en1_next;
            en2          <= en2_next;
        end
    end

endmodule
