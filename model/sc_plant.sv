// Converter plant in real numbers

`timescale 1ns/1ps

module sc_plant (
    input  logic       pd,
    input  real        vin,
    input  real        vref,
    input  real        iload_ua,
    input  logic       phi, run, check, tapsel, active, disch,
    input  logic [8:0] en1, en2,
    output logic       cmp,
    output logic       chk,
    output real        vout,
    output real        iin_ua
);

    localparam int NODES = 5;
    localparam int T1 = 0, B1 = 1, T2 = 2, B2 = 3, VO = 4, SUPPLY = -1, GROUND = -2;
    localparam int LIMITER_POINTS = 18;
    localparam int SINK_POINTS = 8;
    localparam real QUARTER_NS = 96.15;

    // Switch bits, A is bit 8
    localparam int SA = 8, SB = 7, SC = 6, SD = 5, SE = 4, SF = 3, SG = 2, SH = 1, SI = 0;

    // Block figures of the typical corner at Vin 1.0 V and Vout 400 mV (model bench, extracted core)
    real cout_pf           = 400.2;
    real cfly_pf           = 99.9;
    real ilim_ua           = 16.16;
    real r_c_low_kohm      = 0.464;
    real r_c_high_kohm     = 1.706;
    real r_d_kohm          = 0.429;
    real r_e_kohm          = 0.429;
    real r_f_kohm          = 0.429;
    real r_g_kohm          = 0.429;
    real r_h_kohm          = 0.450;
    real r_i_kohm          = 0.450;
    real cmp_delay_ns      = 49.2;
    real cmp_rise_delay_ns = 44.6;
    real cmp_fall_delay_ns = 53.8;
    real cmp_offset_mv     = -6.23;
    real hysteresis_mv     = 16.99;
    real gate_delay_ns     = 0.90;
    real gate_resume_ns    = 0.83;
    real dead_time_ns      = 3.15;
    real driver_charge_pc  = 0.882;
    real bias_ua           = 0.232;
    real comparator_ua     = 0.506;
    real ladder_ua         = 0.453;
    real tap_half          = 0.4497;
    real tap_third         = 0.2998;

    // Extracted plate loads to VSS and the discharge switch
    real top_plate_ff    = 91.0;
    real bottom_plate_ff = 576.0;
    real vout_plate_ff   = 73.0;
    real r_discharge_kohm = 1.0;

    // Limiter stack current against headroom VIN - T, and the load sink against Vout
    real limiter_headroom [0:LIMITER_POINTS-1];
    real limiter_a_ua     [0:LIMITER_POINTS-1];
    real limiter_b_ua     [0:LIMITER_POINTS-1];
    real sink_level       [0:SINK_POINTS-1];
    real sink_ratio       [0:SINK_POINTS-1];

    // State
    real    node [0:NODES-1];
    real    matrix [0:NODES-1][0:NODES-1];
    real    rhs [0:NODES-1];
    real    last_ns;
    real    charge_in_pc, charge_out_pc, energy_in_pj, energy_out_pj;
    real    quarter_charge_pc;
    real    iq_ua, tap, trip_low, trip_high;
    logic [8:0] closed;
    logic   decision, check_decision, stop_pending;
    real    stop_crossing_ns, latency_ns;
    logic   p1_request, p2_request, p1_gated, p2_gated, p1, p2, p1_clear, p2_clear;
    integer p1_count;
    real    limiter_scale;

    // Read the figures of the corner
    function automatic real figure(input string name, input real value);
        real given;
        figure = value;
        if ($value$plusargs({name, "=%f"}, given))
            figure = given;
    endfunction

    initial begin
        real typical_a [0:LIMITER_POINTS-1];
        real typical_sink [0:SINK_POINTS-1];
        limiter_headroom = '{0.6, 0.5, 0.4, 0.35, 0.3, 0.25, 0.2, 0.17, 0.14, 0.11, 0.08, 0.06, 0.04, 0.02,
                             0.0, -0.05, -0.1, -0.2};
        typical_a = '{16.76, 16.58, 16.41, 16.28, 16.16, 16.04, 15.88, 15.70, 15.39, 14.85, 13.74, 12.31,
                      9.88, 5.95, 0.0, -26.59, -72.58, -225.5};
        sink_level = '{0.05, 0.1, 0.2, 0.3, 0.35, 0.4, 0.45, 0.5};
        typical_sink = '{0.612, 0.847, 0.945, 1.002, 1.029, 1.055, 1.079, 1.103};

        cout_pf          = figure("cout_pf", cout_pf);
        cfly_pf          = figure("cfly_pf", cfly_pf);
        ilim_ua          = figure("ilim_ua", ilim_ua);
        r_c_low_kohm     = figure("r_c_low_kohm", r_c_low_kohm);
        r_c_high_kohm    = figure("r_c_high_kohm", r_c_high_kohm);
        r_d_kohm         = figure("r_d_kohm", r_d_kohm);
        r_e_kohm         = figure("r_e_kohm", r_e_kohm);
        r_f_kohm         = figure("r_f_kohm", r_f_kohm);
        r_g_kohm         = figure("r_g_kohm", r_g_kohm);
        r_h_kohm         = figure("r_h_kohm", r_h_kohm);
        r_i_kohm         = figure("r_i_kohm", r_i_kohm);
        // One delay for both edges, unless each edge is given
        if ($value$plusargs("cmp_delay_ns=%f", cmp_delay_ns)) begin
            cmp_rise_delay_ns = cmp_delay_ns;
            cmp_fall_delay_ns = cmp_delay_ns;
        end
        cmp_rise_delay_ns = figure("cmp_rise_delay_ns", cmp_rise_delay_ns);
        cmp_fall_delay_ns = figure("cmp_fall_delay_ns", cmp_fall_delay_ns);
        cmp_offset_mv    = figure("cmp_offset_mv", cmp_offset_mv);
        hysteresis_mv    = figure("hysteresis_mv", hysteresis_mv);
        gate_delay_ns    = figure("gate_delay_ns", gate_delay_ns);
        gate_resume_ns   = figure("gate_resume_ns", gate_resume_ns);
        dead_time_ns     = figure("dead_time_ns", dead_time_ns);
        driver_charge_pc = figure("driver_charge_pc", driver_charge_pc);
        bias_ua          = figure("bias_ua", bias_ua);
        comparator_ua    = figure("comparator_ua", comparator_ua);
        ladder_ua        = figure("ladder_ua", ladder_ua);
        tap_half         = figure("tap_half", tap_half);
        tap_third        = figure("tap_third", tap_third);
        top_plate_ff     = figure("top_plate_ff", top_plate_ff);
        bottom_plate_ff  = figure("bottom_plate_ff", bottom_plate_ff);
        r_discharge_kohm = figure("r_discharge_kohm", r_discharge_kohm);
        for (int k = 0; k < LIMITER_POINTS; k++) begin
            limiter_a_ua[k] = figure($sformatf("limiter_a_%0d_ua", k), typical_a[k]);
            limiter_b_ua[k] = figure($sformatf("limiter_b_%0d_ua", k), typical_a[k]);
        end
        for (int k = 0; k < SINK_POINTS; k++)
            sink_ratio[k] = figure($sformatf("sink_%0d_ratio", $rtoi(sink_level[k] * 1000.0 + 0.5)), typical_sink[k]);

        // Scale both curves so that stack A carries ILIM at 0.3 V of headroom
        limiter_scale = ilim_ua / limiter_a_ua[4];

        for (int k = 0; k < NODES; k++)
            node[k] = 0.0;
        last_ns = 0.0;
        charge_in_pc = 0.0;
        charge_out_pc = 0.0;
        energy_in_pj = 0.0;
        energy_out_pj = 0.0;
        quarter_charge_pc = 0.0;
        p1_count = 0;
        closed = 9'd0;
        decision = 1'b0;
        check_decision = 1'b0;
        stop_pending = 1'b0;
        latency_ns = 0.0;
        cmp = 1'b0;
        chk = 1'b0;
        vout = 0.0;
        iin_ua = 0.0;
        p1_gated = 1'b0;
        p2_gated = 1'b0;
        p1 = 1'b0;
        p2 = 1'b0;
        p1_clear = 1'b1;
        p2_clear = 1'b1;
    end

    // Limiter stack current into T in A, flat above the highest headroom and extended below the lowest
    function automatic real limiter_current(input real headroom, input logic stack_b);
        int k;
        real low, high;
        if (headroom >= limiter_headroom[0]) begin
            k = 0;
            headroom = limiter_headroom[0];
        end else begin
            k = 0;
            while (k < LIMITER_POINTS - 2 && headroom < limiter_headroom[k + 1])
                k++;
        end
        low  = stack_b ? limiter_b_ua[k] : limiter_a_ua[k];
        high = stack_b ? limiter_b_ua[k + 1] : limiter_a_ua[k + 1];
        limiter_current = 1e-6 * limiter_scale
                        * (low + (high - low) * (headroom - limiter_headroom[k])
                                            / (limiter_headroom[k + 1] - limiter_headroom[k]));
    endfunction

    function automatic real limiter_slope(input real headroom, input logic stack_b);
        limiter_slope = (limiter_current(headroom + 0.005, stack_b) - limiter_current(headroom - 0.005, stack_b)) / 0.01;
    endfunction

    // Load sink current out of VOUT in A, falling to zero with Vout
    function automatic real sink_current(input real level);
        int k;
        real ratio;
        if (level <= 0.0)
            ratio = 0.0;
        else if (level < sink_level[0])
            ratio = sink_ratio[0] * level / sink_level[0];
        else begin
            k = 0;
            while (k < SINK_POINTS - 2 && level > sink_level[k + 1])
                k++;
            ratio = sink_ratio[k] + (sink_ratio[k + 1] - sink_ratio[k]) * (level - sink_level[k])
                                  / (sink_level[k + 1] - sink_level[k]);
        end
        sink_current = 1e-6 * iload_ua * ratio;
    endfunction

    // Stamp a conductance between two nodes or a node and a rail
    task automatic stamp(input int a, input int b, input real resistance_kohm);
        real g;
        g = 1e-3 / resistance_kohm;
        if (a >= 0) matrix[a][a] += g;
        if (b >= 0) matrix[b][b] += g;
        if (a >= 0 && b >= 0) begin
            matrix[a][b] -= g;
            matrix[b][a] -= g;
        end
        if (a >= 0 && b == SUPPLY) rhs[a] += g * vin;
        if (b >= 0 && a == SUPPLY) rhs[b] += g * vin;
    endtask

    // Stamp a capacitor for backward Euler, to another node or to ground
    task automatic stamp_capacitor(input int a, input int b, input real farad, input real dt);
        real c;
        c = farad / dt;
        matrix[a][a] += c;
        rhs[a] += c * node[a];
        if (b >= 0) begin
            matrix[b][b] += c;
            matrix[a][b] -= c;
            matrix[b][a] -= c;
            rhs[a] -= c * node[b];
            rhs[b] += c * (node[b] - node[a]);
        end
    endtask

    // One backward Euler step of dt seconds with the switches in force
    task automatic step(input real dt);
        real current, slope, resistance_c, solved [0:NODES-1], factor, drawn, charge;

        for (int r = 0; r < NODES; r++) begin
            rhs[r] = 0.0;
            for (int c = 0; c < NODES; c++)
                matrix[r][c] = 0.0;
        end

        // capacitors
        stamp_capacitor(T1, B1, cfly_pf * 1e-12, dt);
        stamp_capacitor(T2, B2, cfly_pf * 1e-12, dt);
        stamp_capacitor(T1, GROUND, top_plate_ff * 1e-15, dt);
        stamp_capacitor(T2, GROUND, top_plate_ff * 1e-15, dt);
        stamp_capacitor(B1, GROUND, bottom_plate_ff * 1e-15, dt);
        stamp_capacitor(B2, GROUND, bottom_plate_ff * 1e-15, dt);
        stamp_capacitor(VO, GROUND, cout_pf * 1e-12 + vout_plate_ff * 1e-15, dt);

        // limiters A and B, linearised about the last step
        if (closed[SA]) begin
            current = limiter_current(vin - node[T1], 1'b0);
            slope = limiter_slope(vin - node[T1], 1'b0);
            matrix[T1][T1] += slope;
            rhs[T1] += current + slope * node[T1];
        end
        if (closed[SB]) begin
            current = limiter_current(vin - node[T2], 1'b1);
            slope = limiter_slope(vin - node[T2], 1'b1);
            matrix[T2][T2] += slope;
            rhs[T2] += current + slope * node[T2];
        end

        // series switches; C sits between Vout/2 at 2/3 and (Vin + Vout)/2 at 1/3
        if (closed[SC]) begin
            factor = ((node[B1] + node[T2]) / 2.0 - node[VO] / 2.0) / (vin / 2.0);
            factor = factor < 0.0 ? 0.0 : (factor > 1.0 ? 1.0 : factor);
            resistance_c = r_c_low_kohm + factor * (r_c_high_kohm - r_c_low_kohm);
            stamp(B1, T2, resistance_c);
        end
        if (closed[SD]) stamp(B1, VO, r_d_kohm);
        if (closed[SE]) stamp(B2, VO, r_e_kohm);
        if (closed[SF]) stamp(T1, VO, r_f_kohm);
        if (closed[SG]) stamp(T2, VO, r_g_kohm);
        if (closed[SH]) stamp(B1, GROUND, r_h_kohm);
        if (closed[SI]) stamp(B2, GROUND, r_i_kohm);
        if (pd || disch) stamp(VO, GROUND, r_discharge_kohm);

        // load sink, linearised
        current = sink_current(node[VO]);
        slope = (sink_current(node[VO] + 0.001) - sink_current(node[VO] - 0.001)) / 0.002;
        matrix[VO][VO] += slope;
        rhs[VO] += -current + slope * node[VO];

        // Solve by elimination; the capacitor terms keep every pivot large
        for (int p = 0; p < NODES; p++)
            for (int r = p + 1; r < NODES; r++) begin
                factor = matrix[r][p] / matrix[p][p];
                for (int c = p; c < NODES; c++)
                    matrix[r][c] -= factor * matrix[p][c];
                rhs[r] -= factor * rhs[p];
            end
        for (int r = NODES - 1; r >= 0; r--) begin
            solved[r] = rhs[r];
            for (int c = r + 1; c < NODES; c++)
                solved[r] -= matrix[r][c] * solved[c];
            solved[r] /= matrix[r][r];
        end

        // Count the charge from VIN and into the load
        drawn = iq_ua * 1e-6;
        if (closed[SA])
            drawn += limiter_current(vin - node[T1], 1'b0) - limiter_slope(vin - node[T1], 1'b0) * (solved[T1] - node[T1]);
        if (closed[SB])
            drawn += limiter_current(vin - node[T2], 1'b1) - limiter_slope(vin - node[T2], 1'b1) * (solved[T2] - node[T2]);
        charge = drawn * dt * 1e12;
        charge_in_pc += charge;
        quarter_charge_pc += charge;
        energy_in_pj += charge * vin;
        current = sink_current(solved[VO]) * dt * 1e12;
        charge_out_pc += current;
        energy_out_pj += current * solved[VO];

        for (int k = 0; k < NODES; k++)
            node[k] = solved[k];
    endtask

    // Main and check comparators
    always @* begin
        trip_low  = vref + 1e-3 * (cmp_offset_mv - hysteresis_mv / 2.0);
        trip_high = vref + 1e-3 * (cmp_offset_mv + hysteresis_mv / 2.0);
        iq_ua = pd ? 0.0 : bias_ua + (active ? comparator_ua : 0.0) + (check ? ladder_ua + comparator_ua : 0.0);
    end

    task automatic compare(input real at_ns, input real previous, input real present);
        real crossing_ns, overdrive, threshold;
        logic next;

        // main comparator, hysteretic around the trip points
        next = decision;
        threshold = trip_low;
        if (active && !decision && present < trip_low)
            next = 1'b1;
        else if (active && decision && present > trip_high) begin
            next = 1'b0;
            threshold = trip_high;
        end
        if (next != decision) begin
            crossing_ns = at_ns;
            if (present != previous)
                crossing_ns = at_ns - (present - threshold) / (present - previous) * (at_ns - last_ns);
            decision = next;
            if (!next) begin
                stop_crossing_ns = crossing_ns;
                stop_pending = 1'b1;
            end
            crossing_ns = crossing_ns + (next ? cmp_rise_delay_ns : cmp_fall_delay_ns) - $realtime;
            cmp <= #(crossing_ns > 0.0 ? crossing_ns : 0.0) next;
        end

        // check comparator on the selected tap
        tap = (tapsel ? tap_half : tap_third) * vin;
        overdrive = tap - vref + 1e-3 * cmp_offset_mv;
        next = check_decision;
        if (check && !check_decision && overdrive > 0.5e-3 * hysteresis_mv)
            next = 1'b1;
        else if (check && check_decision && overdrive < -0.5e-3 * hysteresis_mv)
            next = 1'b0;
        if (next != check_decision) begin
            check_decision = next;
            chk <= #(next ? cmp_rise_delay_ns : cmp_fall_delay_ns) next;
        end
    endtask

    // Advance the plant to now with the switch set in force
    task automatic advance();
        real now_ns, dt_ns, previous;
        now_ns = $realtime;
        while (now_ns - last_ns > 1e-6) begin
            dt_ns = (closed != 9'd0) ? 1.0 : 10.0;
            if (dt_ns > now_ns - last_ns)
                dt_ns = now_ns - last_ns;
            previous = node[VO];
            step(dt_ns * 1e-9);
            vout = node[VO];
            compare(last_ns + dt_ns, previous, node[VO]);
            last_ns += dt_ns;
        end
    endtask

    // Tick while nothing else happens
    always begin
        #(5.0);
        advance();
    end

    // Restart a comparator from its balance point when it is enabled
    always @(posedge active) begin
        advance();
        decision = vout < vref + 1e-3 * cmp_offset_mv;
        cmp <= #(decision ? cmp_rise_delay_ns : 0.0) decision;
    end

    always @(negedge active) begin
        advance();
        decision = 1'b0;
        cmp <= 1'b0;
    end

    always @(posedge check) begin
        advance();
        tap = (tapsel ? tap_half : tap_third) * vin;
        check_decision = tap - vref + 1e-3 * cmp_offset_mv > 0.0;
        chk <= #(check_decision ? cmp_rise_delay_ns : 0.0) check_decision;
    end

    always @(negedge check) begin
        advance();
        check_decision = 1'b0;
        chk <= 1'b0;
    end

    // Nonoverlap generator: CMP and RUN gate both phases, and a phase rises only after the other has been low for the dead time
    assign p1_request = run && cmp && active && phi;
    assign p2_request = run && cmp && active && !phi;

    always @(p1_request) p1_gated <= #(p1_request ? gate_resume_ns : gate_delay_ns) p1_request;
    always @(p2_request) p2_gated <= #(p2_request ? gate_resume_ns : gate_delay_ns) p2_request;
    always @(p1) p1_clear <= #(p1 ? 0.0 : dead_time_ns) !p1;
    always @(p2) p2_clear <= #(p2 ? 0.0 : dead_time_ns) !p2;

    always @(p1_gated or p2_clear or p2) p1 = p1_gated && p2_clear && !p2;
    always @(p2_gated or p1_clear or p1) p2 = p2_gated && p1_clear && !p1;

    // Switches follow the phases and the enables
    always @(p1 or p2 or p1_gated or p2_gated or en1 or en2 or pd or disch or vin or iload_ua or vref) begin
        advance();
        closed = ({9{p1}} & en1) | ({9{p2}} & en2);

        // Time the loop from Vout crossing the upper trip point to both phases low and gated off
        if (stop_pending && !p1 && !p2 && !p1_gated && !p2_gated) begin
            latency_ns = $realtime - stop_crossing_ns;
            stop_pending = 1'b0;
        end
    end

    // Driver charge at every P1
    always @(posedge p1) begin
        p1_count++;
        charge_in_pc += driver_charge_pc;
        quarter_charge_pc += driver_charge_pc;
        energy_in_pj += driver_charge_pc * vin;
    end

    // Mean input current of the last quarter
    always begin
        #(QUARTER_NS);
        advance();
        iin_ua = quarter_charge_pc / QUARTER_NS * 1e3;
        quarter_charge_pc = 0.0;
    end

endmodule
