// Controller logic bench

`timescale 1ns/1ps

module logic_tb;

    localparam real QUARTER_NS = 96.15;
    localparam int  MOST_QUARTERS = 16384;

    // Switch sets as the bench names them
    localparam int OPEN = 0, THIRD = 1, HALF = 2, TWO_THIRDS = 3, PRECHARGE = 4, SOLO = 5, OTHER = 6;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd = 1'b1;
    real  vin = 1.0;
    real  vref = 0.4;
    real  iload_ua = 0.0;
    real  vout;

    sc_model dut (.clk, .pd, .vin, .vref, .iload_ua, .vout);

    // Bench clock, held low while stopped
    always #(QUARTER_NS / 2) clk = clock_on ? !clk : 1'b0;

    // Results
    int failures = 0;
    int checks = 0;

    task automatic report(input string name, input logic passed, input string expected, input string seen);
        checks++;
        if (!passed) failures++;
        $display("%s  %s", passed ? "pass" : "FAIL", name);
        $display("      expected %s", expected);
        $display("      saw      %s", seen);
    endtask

    function automatic int set_of(input logic [8:0] en1, input logic [8:0] en2);
        //        ABCDEFGHI
        if (en1 == 9'b000000000 && en2 == 9'b000000000) return OPEN;
        if (en1 == 9'b101010000 && en2 == 9'b000001111) return THIRD;
        if (en1 == 9'b110110000 && en2 == 9'b000001111) return HALF;
        if (en1 == 9'b110110000 && en2 == 9'b001001001) return TWO_THIRDS;
        if (en1 == 9'b110110000 && en2 == 9'b000000000) return PRECHARGE;
        if (en1 == 9'b100100000 && en2 == 9'b000001010) return SOLO;
        return OTHER;
    endfunction

    function automatic string set_name(input int set);
        case (set)
            OPEN:       return "open";
            THIRD:      return "1/3";
            HALF:       return "1/2";
            TWO_THIRDS: return "2/3";
            PRECHARGE:  return "precharge";
            SOLO:       return "CF1 alone";
            default:    return "other";
        endcase
    endfunction

    function automatic int ratio_of(input int set);
        case (set)
            THIRD:                 return 1;
            HALF, PRECHARGE, SOLO: return 2;
            TWO_THIRDS:            return 3;
            default:               return 0;
        endcase
    endfunction

    // Quarter log, one entry for each clock period, taken just before the edge that ends it
    int   quarter = 0;
    logic log_pd [MOST_QUARTERS];
    logic log_run [MOST_QUARTERS];
    logic log_phi [MOST_QUARTERS];
    logic log_check [MOST_QUARTERS];
    logic log_tapsel [MOST_QUARTERS];
    logic log_active [MOST_QUARTERS];
    logic log_disch [MOST_QUARTERS];
    logic log_ran [MOST_QUARTERS];
    int   log_set [MOST_QUARTERS];
    real  log_vout [MOST_QUARTERS];

    // Icarus returns an empty string from a conditional between strings, so starts are described here
    function automatic string start_text(input int started);
        string text;
        if (started > 0) text = {"start at ", set_name(log_set[started])};
        else text = "RUN never rose";
        return text;
    endfunction

    wire logic       run = dut.controller.run;
    wire logic       phi = dut.controller.phi;
    wire logic [8:0] en1 = dut.controller.en1;
    wire logic [8:0] en2 = dut.controller.en2;
    wire logic [23:0] outputs = {dut.controller.phi, dut.controller.run, dut.controller.check,
                                 dut.controller.tapsel, dut.controller.active, dut.controller.disch,
                                 dut.controller.en1, dut.controller.en2};

    always @(posedge clk) begin
        if (quarter >= MOST_QUARTERS) $fatal(1, "quarter log full at %0.1f ns", $realtime);
        log_pd[quarter]     = pd;
        log_run[quarter]    = run;
        log_phi[quarter]    = phi;
        log_check[quarter]  = dut.controller.check;
        log_tapsel[quarter] = dut.controller.tapsel;
        log_active[quarter] = dut.controller.active;
        log_disch[quarter]  = dut.controller.disch;
        log_ran[quarter]    = run && dut.controller.cmp_sampled;
        log_set[quarter]    = set_of(en1, en2);
        log_vout[quarter]   = vout;
        quarter++;
    end

    // Reference of the step-up rule, run on every quarter. A quarter runs when RUN is high
    // and the controller's CMP sample is high. Four consecutive full cycles at 1/3 or 1/2
    // must step the ratio up, and at CF1 alone must load the whole 1/2 set, on the next quarter.
    int  position = 0;
    logic clean = 1'b1;
    int  full_cycles = 0;
    int  step_ups_expected = 0, step_ups_seen = 0, rule_errors = 0;
    int  expect_change = -1;
    int  expect_from = OPEN;
    int  step_due = -10;
    int  last_ratio = 0;
    int  last_set = OPEN;
    logic sampled_before = 1'b0;

    task automatic rule_error(input string text);
        rule_errors++;
        if (rule_errors <= 10) $display("      step-up rule at %0.1f ns: %s", $realtime, text);
    endtask

    always @(posedge clk) begin : step_up_reference
        int   set;
        logic ran, idle, fell;
        set  = set_of(en1, en2);
        ran  = run && dut.controller.cmp_sampled;
        idle = run && !dut.controller.cmp_sampled;
        fell = sampled_before && !dut.controller.cmp_sampled;
        sampled_before = dut.controller.active && dut.controller.cmp_sampled;

        // Judge the quarter that a step up was expected in
        if (expect_change == quarter) begin
            if (expect_from == SOLO) begin
                if (!(run && set == HALF))
                    rule_error($sformatf("expected the whole 1/2 set after four full cycles of CF1 alone or a fall of the CMP sample, saw %s with RUN %b",
                                         set_name(set), run));
            end else if (!(!run && set == expect_from)) begin
                rule_error($sformatf("expected RUN low with the old %s set after four full cycles, saw %s with RUN %b",
                                     set_name(expect_from), set_name(set), run));
            end
            expect_change = -1;
        end

        // Count every step up to a higher ratio, which must have been expected
        if (run && ratio_of(set) > 0) begin
            if (last_ratio > 0 && ratio_of(set) > last_ratio) begin
                step_ups_seen++;
                if (quarter != step_due + 2)
                    rule_error($sformatf("step up from %s to %s, not two quarters after a fourth full cycle", set_name(last_set), set_name(set)));
            end
            last_ratio = ratio_of(set);
            last_set = set;
        end
        if (!dut.controller.active || dut.controller.disch) begin
            last_ratio = 0;
            last_set = OPEN;
        end

        // Advance the reference divider and counters
        if (!run) begin
            position = 0;
            clean = 1'b1;
            full_cycles = 0;
        end else if (set == PRECHARGE) begin
            if (ran) position = (position + 1) % 4;
            clean = 1'b1;
            full_cycles = 0;
        end else begin
            if (ran && phi !== (position < 2))
                rule_error($sformatf("PHI %b in running quarter %0d of a cycle", phi, position));
            if (idle) begin
                clean = 1'b0;
                full_cycles = 0;
            end else if (ran && position == 3) begin
                full_cycles = clean ? full_cycles + 1 : 0;
                clean = 1'b1;
            end
            if (ran) position = (position + 1) % 4;
            if (ran && position == 0 && full_cycles == 4 && (set == THIRD || set == HALF || set == SOLO)) begin
                step_ups_expected++;
                expect_change = quarter + 1;
                expect_from = set;
                if (set != SOLO) step_due = quarter + 1;
                full_cycles = 0;
            end else if (set == SOLO && fell) begin
                expect_change = quarter + 1;
                expect_from = SOLO;
                full_cycles = 0;
                clean = 1'b1;
            end
        end
    end

    // Helpers

    task automatic wait_quarters(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Release PD at a quarter's middle and return the quarter it fell in
    task automatic release_pd(output int released);
        @(negedge clk);
        pd = 1'b0;
        released = quarter;
    endtask

    task automatic power_down(input int quarters);
        @(negedge clk);
        pd = 1'b1;
        wait_quarters(quarters);
    endtask

    // Find the first quarter from first on whose RUN is high
    function automatic int first_run(input int first, input int last);
        for (int q = first; q < last; q++)
            if (log_run[q]) return q;
        return -1;
    endfunction

    // Lengths of the wake-up steps after a release in quarter released
    task automatic wake_steps(input int released, output int delay, output int wait_length,
                              output int third_length, output int half_length, output int pause);
        int q;
        q = released;
        while (q < quarter && !log_active[q]) q++;
        delay = q - released;
        wait_length = 0;
        while (q < quarter && log_disch[q] && !log_check[q] && !log_run[q]) begin wait_length++; q++; end
        third_length = 0;
        while (q < quarter && log_check[q] && !log_tapsel[q] && !log_run[q]) begin third_length++; q++; end
        half_length = 0;
        while (q < quarter && log_check[q] && log_tapsel[q] && !log_run[q]) begin half_length++; q++; end
        pause = 0;
        while (q < quarter && !log_run[q] && !log_check[q] && !log_disch[q]) begin pause++; q++; end
    endtask

    // Step-down transitions from 2/3 to 1/2 within a range of quarters
    function automatic int find_set_change(input int first, input int last, input int from, input int to);
        for (int q = first + 1; q < last; q++)
            if (log_set[q - 1] == from && log_set[q] == to) return q;
        return -1;
    endfunction

    // Check the staged precharge that starts in quarter start (the first quarter of the precharge set)
    task automatic precharge_sequence(input int start, output logic passed, output string seen);
        int q, p1_quarters, p2_quarters, cycles, solo_start, half_start, pauses;
        logic previous_phi;
        passed = 1'b1;
        q = start;
        p1_quarters = 0;
        p2_quarters = 0;
        cycles = 0;
        pauses = 0;

        // Old 2/3 set with RUN low, then the precharge set with RUN low and PHI high
        if (!(log_set[start - 2] == TWO_THIRDS && !log_run[start - 2] && !log_run[start - 1]
              && log_set[start - 1] == PRECHARGE && log_phi[start - 1])) begin
            passed = 1'b0;
            seen = $sformatf("before the precharge: %s with RUN %b, then %s with RUN %b and PHI %b; ",
                             set_name(log_set[start - 2]), log_run[start - 2],
                             set_name(log_set[start - 1]), log_run[start - 1], log_phi[start - 1]);
        end else begin
            seen = "2/3 set with RUN low, then the precharge set with RUN low and PHI high; ";
        end

        // Count running P1 and P2 quarters and whole cycles of the precharge set
        q = start - 1;
        previous_phi = 1'b1;
        while (q < quarter && log_set[q] == PRECHARGE) begin
            if (log_run[q] && log_ran[q]) begin
                if (log_phi[q]) p1_quarters++;
                else p2_quarters++;
            end
            if (!log_run[q] && q >= start) pauses++;
            q++;
        end
        cycles = p2_quarters / 2;
        solo_start = q;
        seen = {seen, $sformatf("%0d running P1 and %0d running P2 quarters with the precharge set (%0d cycles), ",
                                p1_quarters, p2_quarters, cycles)};
        if (p1_quarters != 12 || p2_quarters != 12) passed = 1'b0;

        // CF1 alone, then the whole 1/2 set, both without a RUN pause
        while (q < quarter && log_set[q] == SOLO) begin
            if (!log_run[q]) pauses++;
            q++;
        end
        half_start = q;
        seen = {seen, $sformatf("then %s for %0d quarters, then %s, with %0d quarters of RUN low",
                                set_name(log_set[solo_start]), half_start - solo_start,
                                set_name(log_set[half_start]), pauses + !log_run[half_start])};
        if (log_set[solo_start] != SOLO || half_start == solo_start || log_set[half_start] != HALF
            || pauses != 0 || !log_run[half_start])
            passed = 1'b0;
    endtask

    // Vout band over a range of quarters
    task automatic vout_range(input int first, input int last, output real lowest, output real highest);
        lowest = 10.0;
        highest = -10.0;
        for (int q = first; q < last; q++) begin
            if (log_vout[q] < lowest) lowest = log_vout[q];
            if (log_vout[q] > highest) highest = log_vout[q];
        end
    endtask

    // Wake-up from power-down at a given supply, reference and load, up to the first running quarter
    task automatic wake_up(input real supply, input real reference, input real load, output int released,
                           output int started);
        power_down(20);
        vin = supply;
        vref = reference;
        iload_ua = load;
        wait_quarters(10);
        release_pd(released);
        wait_quarters(80);
        started = first_run(released, quarter);
    endtask

    // Checks

    int released, started, delay, wait_length, third_length, half_length, pause;
    int q, change, precharge_start, step_down_to_half, step_up_quarter;
    real lowest, highest;
    logic passed;
    string seen;

    // Scenario: wake-up at 6 uA with Vin 1.0 V and Vref 400 mV
    task automatic wake_up_return;
        int last;
        $display("== wake-up at 6 uA, Vin 1.0 V, Vref 400 mV");
        wake_up(1.0, 0.4, 6.0, released, started);
        wake_steps(released, delay, wait_length, third_length, half_length, pause);
        report("wake-up sequence",
               delay == 2 && wait_length == 48 && third_length == 8 && half_length == 8 && pause == 2,
               "ACTIVE 2 edges after release, DISCH 48 quarters, CHECK of 1/3 for 8, CHECK of 1/2 for 8, RUN low for 2",
               $sformatf("ACTIVE after %0d, DISCH %0d, CHECK of 1/3 %0d, CHECK of 1/2 %0d, RUN low %0d",
                         delay, wait_length, third_length, half_length, pause));
        report("tap choice at Vin 1.0 V, Vref 400 mV",
               started > 0 && log_set[started] == HALF,
               "start at 1/2, since the 1/3 tap (0.30 V) is below Vref and the 1/2 tap (0.45 V) above it",
               start_text(started));

        // Run for 600 quarters (58 us) of regulation
        wait_quarters(600);
        last = quarter;
        change = find_set_change(started, last, HALF, TWO_THIRDS);
        step_down_to_half = find_set_change(started, last, SOLO, HALF);
        vout_range(last - 100, last, lowest, highest);
        report("wake-up returns to 1/2 at 6 uA",
               change > 0 && step_down_to_half > change && log_set[last - 1] == HALF
               && lowest >= 0.370 && highest <= 0.430,
               "a step up to 2/3 during the ramp, the whole 1/2 set again later, 1/2 at the end, Vout 370 to 430 mV over the last 100 quarters",
               $sformatf("2/3 from quarter %0d, whole 1/2 set from %0d, %s at the end, Vout %0.1f to %0.1f mV",
                         change - released, step_down_to_half - released, set_name(log_set[last - 1]),
                         lowest * 1e3, highest * 1e3));

        // The staged precharge of that step down
        precharge_start = -1;
        for (q = change + 1; q < last; q++)
            if (log_set[q] == PRECHARGE && log_run[q]) begin precharge_start = q; break; end
        if (precharge_start < 0) begin
            report("step down from 2/3 with the staged precharge", 1'b0,
                   "six P1-only cycles, then CF1 alone, then the whole 1/2 set", "no precharge set");
        end else begin
            precharge_sequence(precharge_start, passed, seen);
            report("step down from 2/3 with the staged precharge", passed,
                   "2/3 set and precharge set with RUN low, 12 running P1 and 12 running P2 quarters (six cycles) with only A B D E closed, then CF1 alone, then the whole 1/2 set, RUN high throughout",
                   seen);
        end

        // Regulation after the return
        vout_range(step_down_to_half + 20, last, lowest, highest);
        report("regulation at 1/2",
               lowest >= 0.370 && highest <= 0.430,
               "Vout 370 to 430 mV from 20 quarters after the whole 1/2 set is loaded",
               $sformatf("Vout %0.1f to %0.1f mV over %0d quarters", lowest * 1e3, highest * 1e3,
                         last - step_down_to_half - 20));
    endtask

    // Scenario: tap checks of the wake-up and of regulation
    task automatic tap_checks;
        $display("== tap checks");

        // A wake-up that must choose 2/3
        wake_up(0.9, 0.45, 3.0, released, started);
        report("tap choice at Vin 0.9 V, Vref 450 mV",
               started > 0 && log_set[started] == TWO_THIRDS,
               "start at 2/3, since both taps (0.27 and 0.405 V) are below Vref",
               start_text(started));

        // A wake-up that must choose 1/3, and regulation at 1/3 with no check below it
        wake_up(1.2, 0.35, 3.0, released, started);
        report("tap choice at Vin 1.2 V, Vref 350 mV",
               started > 0 && log_set[started] == THIRD,
               "start at 1/3, since the 1/3 tap (0.36 V) is above Vref",
               start_text(started));
    endtask

    // Scenario: Vref 350 mV at Vin 1.2 V, the ramp to 2/3 and two steps down to 1/3 at 3 uA
    task automatic two_steps_to_third;
        int last, down_to_half, down_to_third, checks_at_third;
        int check_of_half, check_of_third;
        $display("== two steps down to 1/3, Vin 1.2 V, Vref 350 mV, 3 uA");
        wake_up(1.2, 0.35, 3.0, released, started);
        wait_quarters(900);
        last = quarter;
        down_to_half = find_set_change(started, last, SOLO, HALF);
        down_to_third = -1;
        for (q = (down_to_half > 0 ? down_to_half : last); q < last; q++)
            if (log_set[q] == THIRD && log_run[q]) begin down_to_third = q; break; end

        // Tap checks of regulation: the 1/2 tap at 2/3, the 1/3 tap at 1/2, none at 1/3
        check_of_half = 0;
        check_of_third = 0;
        checks_at_third = 0;
        for (q = started; q < last; q++)
            if (log_check[q] && log_run[q]) begin
                if (log_set[q] == TWO_THIRDS && log_tapsel[q]) check_of_half++;
                if (log_set[q] == HALF && !log_tapsel[q]) check_of_third++;
                if (log_set[q] == THIRD) checks_at_third++;
            end
        report("tap checks in regulation",
               check_of_half >= 8 && check_of_third >= 8 && checks_at_third == 0,
               "CHECK with TAPSEL high at 2/3 and low at 1/2, at least 8 quarters each, and no check at 1/3",
               $sformatf("%0d quarters of 1/2-tap checks at 2/3, %0d of 1/3-tap checks at 1/2, %0d checks at 1/3",
                         check_of_half, check_of_third, checks_at_third));

        vout_range(last - 100, last, lowest, highest);
        report("two steps down to 1/3 at Vref 350 mV, Vin 1.2 V",
               down_to_half > 0 && down_to_third > down_to_half && log_set[last - 1] == THIRD
               && lowest >= 0.320 && highest <= 0.380,
               "2/3 after the ramp, a step down to the whole 1/2 set, a step down to 1/3, 1/3 at the end, Vout 320 to 380 mV over the last 100 quarters",
               $sformatf("whole 1/2 set from quarter %0d, 1/3 from %0d, %s at the end, Vout %0.1f to %0.1f mV",
                         down_to_half - released, down_to_third - released, set_name(log_set[last - 1]),
                         lowest * 1e3, highest * 1e3));
    endtask

    // Scenario: Vref 500 mV, Vin 1.2 V at 1/2, then Vin falls to 0.9 V, below what 1/2 can give
    task automatic step_up_under_load;
        int drop_start, ups_before, errors_before, last, up;
        $display("== step up under load, Vref 500 mV, 6 uA, Vin 1.2 to 0.9 V");
        wake_up(1.2, 0.5, 6.0, released, started);
        wait_quarters(600);
        drop_start = quarter;
        ups_before = step_ups_seen;
        errors_before = rule_errors;
        if (log_set[drop_start - 1] != HALF)
            $display("      note: the stage is at %s, not 1/2, before the fall of Vin", set_name(log_set[drop_start - 1]));

        // Vin falls by 0.3 V in 1 us
        for (int i = 1; i <= 10; i++) begin
            #100 vin = 1.2 - 0.03 * i;
        end
        wait_quarters(200);
        last = quarter;
        up = find_set_change(drop_start - 1, last, HALF, TWO_THIRDS);
        if (up > 0) seen = $sformatf("from quarter %0d after the fall", up - drop_start);
        else seen = "never";
        report("step up under load after four full cycles",
               log_set[drop_start - 1] == HALF && up > 0 && step_ups_seen > ups_before && rule_errors == errors_before
               && log_set[last - 1] == TWO_THIRDS,
               "1/2 before the fall of Vin, then 2/3 after exactly four full cycles (the step-up reference holds)",
               $sformatf("%s before the fall, 2/3 %s, %0d step-up rule errors, %s at the end",
                         set_name(log_set[drop_start - 1]),
                         seen,
                         rule_errors - errors_before, set_name(log_set[last - 1])));
    endtask

    // Scenario: PD asserted during the wake-up wait
    task automatic power_down_in_wait;
        logic all_low;
        int second_release, second_start;
        $display("== power-down during the wake-up wait");
        power_down(20);
        vin = 1.0;
        vref = 0.4;
        iload_ua = 6.0;
        release_pd(released);
        wait_quarters(20);
        #(QUARTER_NS / 3) pd = 1'b1;
        #1 all_low = outputs === 24'd0;
        report("power-down during the wake-up wait",
               all_low, "every output low 1 ns after PD rises, before any clock edge",
               $sformatf("outputs %b", outputs));
        wait_quarters(10);
        all_low = 1'b1;
        for (q = quarter - 8; q < quarter; q++)
            if (log_active[q] || log_disch[q] || log_run[q] || log_check[q] || log_set[q] != OPEN) all_low = 1'b0;
        release_pd(second_release);
        wait_quarters(80);
        second_start = first_run(second_release, quarter);
        if (second_start > 0) seen = "rose";
        else seen = "never rose";
        wake_steps(second_release, delay, wait_length, third_length, half_length, pause);
        report("new wake-up after release",
               all_low && delay == 2 && wait_length == 48 && third_length == 8 && half_length == 8 && pause == 2
               && second_start > 0,
               "outputs held low while PD is high, then ACTIVE after 2 edges, DISCH 48, CHECK 8 and 8, RUN low 2, then RUN",
               $sformatf("held low %b, ACTIVE after %0d, DISCH %0d, CHECK %0d and %0d, RUN low %0d, RUN %s",
                         all_low, delay, wait_length, third_length, half_length, pause,
                         seen));
    endtask

    // Scenario: every unused register combination returns to the wake-up start
    task automatic unused_codes;
        int broken_total, broken_ok, start_quarter;
        string failed_list;
        $display("== unused register combinations");
        power_down(20);
        vin = 1.0;
        vref = 0.4;
        iload_ua = 6.0;
        release_pd(released);
        wait_quarters(300);
        broken_total = 0;
        broken_ok = 0;
        failed_list = "";
        for (int combination = 0; combination < 9; combination++) begin
            string name;
            logic ok;

            // Plant one combination between two edges
            @(negedge clk);
            case (combination)
                0: begin dut.controller.state = dut.controller.CHANGE_OUT; dut.controller.ratio = dut.controller.NONE; name = "CHANGE_OUT, NONE"; end
                1: begin dut.controller.state = dut.controller.CHANGE_IN;  dut.controller.ratio = dut.controller.NONE; name = "CHANGE_IN, NONE"; end
                2: begin dut.controller.state = dut.controller.REGULATE;   dut.controller.ratio = dut.controller.NONE; name = "REGULATE, NONE"; end
                3: begin dut.controller.state = dut.controller.PRECHARGE;  dut.controller.ratio = dut.controller.NONE; name = "PRECHARGE, NONE"; end
                4: begin dut.controller.state = dut.controller.SOLO;       dut.controller.ratio = dut.controller.NONE; name = "SOLO, NONE"; end
                5: begin dut.controller.state = dut.controller.PRECHARGE;  dut.controller.ratio = dut.controller.THIRD; name = "PRECHARGE, THIRD"; end
                6: begin dut.controller.state = dut.controller.PRECHARGE;  dut.controller.ratio = dut.controller.TWO_THIRDS; name = "PRECHARGE, TWO_THIRDS"; end
                7: begin dut.controller.state = dut.controller.SOLO;       dut.controller.ratio = dut.controller.THIRD; name = "SOLO, THIRD"; end
                8: begin dut.controller.state = dut.controller.SOLO;       dut.controller.ratio = dut.controller.TWO_THIRDS; name = "SOLO, TWO_THIRDS"; end
            endcase
            start_quarter = quarter + 1;

            // The next edge must load the wake-up start, whose wait then runs its 48 quarters
            wait_quarters(70);
            wake_steps(start_quarter, delay, wait_length, third_length, half_length, pause);
            ok = delay == 0 && log_disch[start_quarter] && !log_run[start_quarter] && log_set[start_quarter] == OPEN
                 && wait_length == 48 && third_length == 8 && half_length == 8 && pause == 2;
            broken_total++;
            if (ok) broken_ok++;
            else failed_list = {failed_list, " ", name};
            $display("      %-22s next quarter DISCH %b RUN %b set %s, then DISCH %0d, CHECK %0d and %0d, RUN low %0d",
                     name, log_disch[start_quarter], log_run[start_quarter], set_name(log_set[start_quarter]),
                     wait_length, third_length, half_length, pause);
            wait_quarters(100);
        end
        seen = $sformatf("%0d of %0d", broken_ok, broken_total);
        if (failed_list != "") seen = {seen, ", failed:", failed_list};
        report("unused register combinations",
               broken_ok == broken_total,
               "each of the 9 combinations (5 states with ratio NONE, PRECHARGE and SOLO with 1/3 or 2/3) leads on the next edge to the wake-up start, DISCH for 48 quarters and the tap checks",
               seen);
    endtask

    // Scenario: the clock stops for 10 us in regulation and restarts
    task automatic clock_stop;
        logic [23:0] parked;
        logic held;
        int restart, last;
        $display("== clock stopped for 10 us in regulation at 1/2");
        power_down(20);
        vin = 1.0;
        vref = 0.4;
        iload_ua = 6.0;
        release_pd(released);
        wait_quarters(700);

        // Stop the clock and watch that no output moves
        @(negedge clk);
        clock_on = 1'b0;
        parked = outputs;
        held = 1'b1;
        for (int i = 0; i < 100; i++) begin
            #100;
            if (outputs !== parked) held = 1'b0;
        end
        clock_on = 1'b1;
        restart = quarter;
        wait_quarters(400);
        last = quarter;
        vout_range(last - 100, last, lowest, highest);
        report("clock stopped and restarted",
               held && log_set[last - 1] != OTHER && log_run[last - 1] && lowest >= 0.370 && highest <= 0.430,
               "outputs held for the 10 us stop, then regulation again, Vout 370 to 430 mV over the last 100 of 400 quarters",
               $sformatf("outputs held %b, %s with RUN %b at the end, Vout %0.1f to %0.1f mV",
                         held, set_name(log_set[last - 1]), log_run[last - 1], lowest * 1e3, highest * 1e3));
    endtask

    // Sets are legal, and change while RUN is high only from the precharge to CF1 alone to 1/2
    task automatic set_changes;
        int other_sets, bad_changes;
        other_sets = 0;
        bad_changes = 0;
        for (q = 1; q < quarter; q++) begin
            if (log_set[q] == OTHER) other_sets++;
            if (log_run[q] && log_run[q - 1] && log_set[q] != log_set[q - 1]
                && !(log_set[q - 1] == PRECHARGE && log_set[q] == SOLO)
                && !(log_set[q - 1] == SOLO && log_set[q] == HALF))
                bad_changes++;
        end
        report("switch sets and changes over the whole run",
               other_sets == 0 && bad_changes == 0,
               "only the sets 1/3, 1/2, 2/3, precharge and CF1 alone, and no change while RUN is high except precharge to CF1 alone to 1/2",
               $sformatf("%0d quarters with another set, %0d changes while RUN was high, of %0d quarters",
                         other_sets, bad_changes, quarter));
    endtask

    initial begin
        $display("logic bench: controller around the plant model");
        wake_up_return();
        power_down_in_wait();
        tap_checks();
        two_steps_to_third();
        step_up_under_load();
        clock_stop();
        unused_codes();
        set_changes();
        report("step-up rule over the whole run",
               rule_errors == 0 && step_ups_seen > 0 && step_ups_expected > 0,
               "every step up after exactly four full cycles, and every fourth full cycle at 1/3, 1/2 or CF1 alone followed by one on the next quarter",
               $sformatf("%0d step ups seen, %0d fourth full cycles, %0d errors", step_ups_seen, step_ups_expected, rule_errors));
        $display("logic bench: %0d checks over %0d quarters (%0.1f us)", checks, quarter, $realtime / 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
