`timescale 1ns/1ps

// Real-number model of the converter's analog part, with sar_ctrl's interface.
// Parameters come from the file named by +model_params=FILE, one "name value" a line.
module sar_analog_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       smp,
    input  logic       cmp_clk,
    input  logic       en,
    input  logic [8:0] swp,
    input  logic [8:0] swn,
    output logic       cmp_p,
    output logic       cmp_n
);

    localparam int BITS = 9;
    localparam int RON_POINTS = 9;
    localparam int COMMON_MODE_POINTS = 5;
    localparam real DELAY_FLOOR_NS = 0.05;
    localparam real DELAY_CEILING_NS = 1000.0;
    localparam real RUNT_NS = 0.001;

    // parameters
    real vref_v, vcm_v, unit_ff, parasitic_ff, cap_sigma, leak_v_per_ns, feedthrough, ref_cap_pf;
    real delay_ns_1mv, delay_tau_ns, kick_mv_per_unit;
    real ron_ohm [RON_POINTS];
    real offset_mv [COMMON_MODE_POINTS];
    real noise_mv [COMMON_MODE_POINTS];
    integer cap_seed, noise_seed;

    // Per-decision override for benches; a delay below zero leaves the decision to the model.
    real override_delay_ns [10];
    integer override_sign [10];

    // capacitors
    real bit_ff_p [BITS], bit_ff_n [BITS];
    real total_ff_p, total_ff_n, units_ff_p, units_ff_n, tracking_ff_p, tracking_ff_n;
    real at_vref_ff_p, at_vref_ff_n;

    // plate state
    real top_p, top_n, input_p, input_n, hold_input_p, hold_input_n;
    real vref_now, last_time, hold_time;
    logic tracking;
    logic [BITS-1:0] plates_p, plates_n;

    // comparator state
    integer decision;

    function automatic real table_lookup(input real x, input real step, input int points, input int which);
        real position, fraction, low, high;
        int index;
        position = x / step;
        if (position < 0) position = 0;
        if (position > points - 1) position = points - 1;
        index = $rtoi(position);
        if (index > points - 2) index = points - 2;
        fraction = position - index;
        case (which)
            0: begin low = ron_ohm[index]; high = ron_ohm[index + 1]; end
            1: begin low = offset_mv[index]; high = offset_mv[index + 1]; end
            default: begin low = noise_mv[index]; high = noise_mv[index + 1]; end
        endcase
        return low + fraction * (high - low);
    endfunction

    // parameter file
    task automatic read_parameters;
        string path, line, name;
        real value;
        integer file, count;
        string names [32];
        real values [32];
        bit given [32];
        names = '{"vref_v", "vcm_v", "unit_ff", "parasitic_ff", "cap_sigma", "cap_seed",
                  "ron_ohm_0", "ron_ohm_1", "ron_ohm_2", "ron_ohm_3", "ron_ohm_4",
                  "ron_ohm_5", "ron_ohm_6", "ron_ohm_7", "ron_ohm_8",
                  "leak_v_per_ns", "feedthrough", "ref_cap_pf",
                  "offset_mv_0", "offset_mv_1", "offset_mv_2", "offset_mv_3", "offset_mv_4",
                  "noise_mv_0", "noise_mv_1", "noise_mv_2", "noise_mv_3", "noise_mv_4",
                  "delay_ns_1mv", "delay_tau_ns", "noise_seed", "kick_mv_per_unit"};
        foreach (given[index]) given[index] = 0;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "sar_analog_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sar_analog_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "sar_analog_model: %s: no value for %s", path, name);
            begin : lookup
                foreach (names[index]) begin
                    if (names[index] == name) begin
                        if (given[index]) $fatal(1, "sar_analog_model: %s: %s given twice", path, name);
                        values[index] = value;
                        given[index] = 1;
                        disable lookup;
                    end
                end
                $fatal(1, "sar_analog_model: %s: unknown parameter %s", path, name);
            end
        end
        $fclose(file);
        foreach (given[index]) if (!given[index]) $fatal(1, "sar_analog_model: %s: missing parameter %s", path, names[index]);

        vref_v = values[0];
        vcm_v = values[1];
        unit_ff = values[2];
        parasitic_ff = values[3];
        cap_sigma = values[4];
        cap_seed = $rtoi(values[5]);
        for (int point = 0; point < RON_POINTS; point++) ron_ohm[point] = values[6 + point];
        leak_v_per_ns = values[15];
        feedthrough = values[16];
        ref_cap_pf = values[17];
        for (int point = 0; point < COMMON_MODE_POINTS; point++) begin
            offset_mv[point] = values[18 + point];
            noise_mv[point] = values[23 + point];
        end
        delay_ns_1mv = values[28];
        delay_tau_ns = values[29];
        noise_seed = $rtoi(values[30]);
        kick_mv_per_unit = values[31];
        if (ref_cap_pf <= 0 || unit_ff <= 0) $fatal(1, "sar_analog_model: %s: unit_ff and ref_cap_pf must be positive", path);
    endtask

    // One draw a unit, P side then N side, MSB first, the dummy last.
    task automatic draw_capacitors;
        real unit, dummy;
        units_ff_p = 0;
        units_ff_n = 0;
        for (int side = 0; side < 2; side++) begin
            for (int b = BITS - 1; b >= 0; b--) begin
                real sum;
                sum = 0;
                for (int u = 0; u < (1 << b); u++) sum += unit_ff * (1.0 + cap_sigma * $dist_normal(cap_seed, 0, 1000000) / 1.0e6);
                if (side == 0) bit_ff_p[b] = sum;
                else bit_ff_n[b] = sum;
            end
            dummy = unit_ff * (1.0 + cap_sigma * $dist_normal(cap_seed, 0, 1000000) / 1.0e6);
            unit = dummy;
            for (int b = 0; b < BITS; b++) unit += (side == 0) ? bit_ff_p[b] : bit_ff_n[b];
            if (side == 0) units_ff_p = unit;
            else units_ff_n = unit;
        end
        total_ff_p = units_ff_p + parasitic_ff;
        total_ff_n = units_ff_n + parasitic_ff;
        tracking_ff_p = bit_ff_p[5] + bit_ff_p[3];
        tracking_ff_n = bit_ff_n[5] + bit_ff_n[3];
    endtask

    initial begin
        read_parameters();
        draw_capacitors();
        for (int d = 0; d < 10; d++) begin
            override_delay_ns[d] = -1.0;
            override_sign[d] = 0;
        end
        vref_now = vref_v;
        top_p = vcm_v;
        top_n = vcm_v;
        input_p = vinp;
        input_n = vinn;
        last_time = 0;
        hold_time = 0;
        hold_input_p = vcm_v;
        hold_input_n = vcm_v;
        tracking = 0;
        plates_p = '0;
        plates_n = '0;
        at_vref_ff_p = units_ff_p;
        at_vref_ff_n = units_ff_n;
        decision = 0;
        cmp_p = 0;
        cmp_n = 0;
    end

    function automatic real settle(input real top, input real target, input real elapsed_ns, input real total_ff);
        real tau_ns;
        tau_ns = table_lookup(target, 0.1, RON_POINTS, 0) * total_ff * 1.0e-6;
        if (tau_ns <= 0) return target;
        return target + (top - target) * $exp(-elapsed_ns / tau_ns);
    endfunction

    // Charge drawn from vref in fC droops it; every bottom plate on vref follows.
    task automatic draw_reference(input real charge_fc);
        real drop;
        drop = charge_fc / (ref_cap_pf * 1000.0);
        vref_now -= drop;
        top_p -= drop * at_vref_ff_p / total_ff_p;
        top_n -= drop * at_vref_ff_n / total_ff_n;
    endtask

    // tracking and hold
    // The input is taken as constant between its changes, so each step is the exact first-order answer.
    always @(vinp, vinn, smp) begin
        real now, step_p, step_n, drawn;
        now = $realtime;
        if (tracking) begin
            top_p = settle(top_p, input_p, now - last_time, total_ff_p);
            top_n = settle(top_n, input_n, now - last_time, total_ff_n);
        end
        last_time = now;
        input_p = vinp;
        input_n = vinn;
        if (smp === 1'b1 && !tracking) begin
            tracking = 1;
            vref_now = vref_v;
        end else if (smp !== 1'b1 && tracking) begin
            tracking = 0;
            hold_time = now;
            hold_input_p = input_p;
            hold_input_n = input_n;
            decision = 0;

            // tracking units of bits 5 and 3 leave the input for vref
            step_p = tracking_ff_p / total_ff_p * (vref_now - hold_input_p);
            step_n = tracking_ff_n / total_ff_n * (vref_now - hold_input_n);
            drawn = tracking_ff_p * (vref_now - hold_input_p) - units_ff_p * step_p
                  + tracking_ff_n * (vref_now - hold_input_n) - units_ff_n * step_n;
            top_p += step_p;
            top_n += step_n;
            draw_reference(drawn);
        end
    end

    // bottom plate moves
    always @(swp) begin
        for (int b = 0; b < BITS; b++) begin
            if (swp[b] === 1'b1 && plates_p[b] === 1'b0) begin
                plates_p[b] = 1'b1;
                at_vref_ff_p -= bit_ff_p[b];
                top_p -= bit_ff_p[b] / total_ff_p * vref_now;
                draw_reference(at_vref_ff_p * bit_ff_p[b] / total_ff_p * vref_now);
            end else if (swp[b] === 1'b0 && plates_p[b] === 1'b1) begin
                plates_p[b] = 1'b0;
                at_vref_ff_p += bit_ff_p[b];
                top_p += bit_ff_p[b] / total_ff_p * vref_now;
            end
        end
    end

    always @(swn) begin
        for (int b = 0; b < BITS; b++) begin
            if (swn[b] === 1'b1 && plates_n[b] === 1'b0) begin
                plates_n[b] = 1'b1;
                at_vref_ff_n -= bit_ff_n[b];
                top_n -= bit_ff_n[b] / total_ff_n * vref_now;
                draw_reference(at_vref_ff_n * bit_ff_n[b] / total_ff_n * vref_now);
            end else if (swn[b] === 1'b0 && plates_n[b] === 1'b1) begin
                plates_n[b] = 1'b0;
                at_vref_ff_n += bit_ff_n[b];
                top_n += bit_ff_n[b] / total_ff_n * vref_now;
            end
        end
    end

    // held plate with leakage towards its input and feedthrough
    function automatic real held_plate(input real top, input real vin, input real hold_input);
        real drift;
        if (tracking) return top;
        drift = leak_v_per_ns * ($realtime - hold_time);
        if (vin < top) drift = -drift;
        return top + drift + feedthrough * (vin - hold_input);
    endfunction

    // comparator
    // The output changes in the active region, not as a delayed nonblocking update: an
    // update that lands among the controller's flip-flop updates at a clock edge sets and
    // resets a bit latch in one time step, and the zero-delay latch then oscillates.
    always @(posedge cmp_clk) begin : decide
        real plate_p, plate_n, common_mode, vd, delay_ns;
        integer sign;

        // A cmp_clk pulse shorter than a picosecond (a zero-delay glitch) is no decision
        #(RUNT_NS);
        plate_p = held_plate(top_p, vinp, hold_input_p);
        plate_n = held_plate(top_n, vinn, hold_input_n);
        common_mode = (plate_p + plate_n) / 2;
        vd = plate_p - plate_n - 1.0e-3 * table_lookup(common_mode, 0.1, COMMON_MODE_POINTS, 1)
           + 1.0e-3 * table_lookup(common_mode, 0.1, COMMON_MODE_POINTS, 2) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;

        // The fire kicks both plates, and more on the side with more bottom plates still on vref.
        vd = vd + 1.0e-3 * kick_mv_per_unit * ((units_ff_p - at_vref_ff_p) - (units_ff_n - at_vref_ff_n)) / unit_ff;
        if (vd == 0) delay_ns = DELAY_CEILING_NS;
        else delay_ns = delay_ns_1mv + delay_tau_ns * $ln(1.0e-3 / (vd < 0 ? -vd : vd));
        if (delay_ns < DELAY_FLOOR_NS) delay_ns = DELAY_FLOOR_NS;
        if (delay_ns > DELAY_CEILING_NS) delay_ns = DELAY_CEILING_NS;
        sign = vd > 0 ? 1 : -1;
        if (decision < 10) begin
            if (override_delay_ns[decision] >= 0) delay_ns = override_delay_ns[decision];
            if (override_sign[decision] != 0) sign = override_sign[decision];
        end
        decision = decision + 1;
        #(delay_ns > RUNT_NS ? delay_ns - RUNT_NS : 0.0);
        if (cmp_clk === 1'b1) begin
            if (sign > 0) cmp_p = 1;
            else cmp_n = 1;
        end
    end

    always @(negedge cmp_clk) begin
        disable decide;
        cmp_p = 0;
        cmp_n = 0;
    end

endmodule


// Power switch of the controller. While pd is high the controller is unpowered and
// its reset input is unknown; once pd falls the reset is held for RESET_HOLD_NS, the
// drawn sar_power's delay at ff_hot, the shortest of its corners.
module sar_power_model #(
    parameter real RESET_HOLD_NS = 37.0
) (
    input  logic pd,
    output logic powered,
    output logic controller_reset
);

    integer power_up, release_of;

    initial begin
        powered = 0;
        controller_reset = 1'bx;
        power_up = 0;
        release_of = 0;
    end

    always @(pd) begin
        power_up = power_up + 1;
        if (pd === 1'b0) begin
            powered = 1;
            controller_reset <= 1'b1;
            release_of <= #(RESET_HOLD_NS) power_up;
        end else begin
            powered = 0;
            controller_reset = 1'bx;
        end
    end

    // A pd pulse inside the hold makes an earlier release stale.
    always @(release_of) if (release_of == power_up && pd === 1'b0) controller_reset = 1'b0;

endmodule


module sar_adc_model #(
    parameter real RESET_HOLD_NS = 37.0
) (
    input  logic       clk,
    input  logic       pd,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       ready
);

    logic powered, controller_reset;
    logic cmp_p, cmp_n;
    logic smp_core, cmp_clk_core, en_core, dvalid_core, ready_core;
    logic [8:0] swp_core, swn_core;
    logic [9:0] dout_core;
    logic smp, cmp_clk, en;
    logic [8:0] swp, swn;

    sar_power_model #(.RESET_HOLD_NS(RESET_HOLD_NS)) power (
        .pd(pd), .powered(powered), .controller_reset(controller_reset)
    );

    sar_ctrl controller (
        .clk(clk), .pd(controller_reset), .cmp_p(cmp_p), .cmp_n(cmp_n),
        .smp(smp_core), .cmp_clk(cmp_clk_core), .swp(swp_core), .swn(swn_core),
        .en(en_core), .dout(dout_core), .dvalid(dvalid_core), .ready(ready_core)
    );

    // output clamps
    assign smp = pd !== 1'b0 ? 1'b0 : smp_core;
    assign cmp_clk = pd !== 1'b0 ? 1'b0 : cmp_clk_core;
    assign en = pd !== 1'b0 ? 1'b0 : en_core;
    assign swp = pd !== 1'b0 ? '0 : swp_core;
    assign swn = pd !== 1'b0 ? '0 : swn_core;
    assign dout = pd !== 1'b0 ? '0 : dout_core;
    assign dvalid = pd !== 1'b0 ? 1'b0 : dvalid_core;
    assign ready = pd !== 1'b0 ? 1'b0 : ready_core;

    sar_analog_model analog (
        .vinp(vinp), .vinn(vinn), .smp(smp), .cmp_clk(cmp_clk), .en(en),
        .swp(swp), .swn(swn), .cmp_p(cmp_p), .cmp_n(cmp_n)
    );

    // The controller's state is lost without its supply, so the held reset must clear it.
    task automatic lose_controller_state;
        controller.release_meta = 1'bx;
        controller.released = 1'bx;
        controller.wake_count = 'x;
        controller.ready = 1'bx;
        controller.cycle = 'x;
        controller.sample = 1'bx;
        controller.window = 'x;
        controller.pending = 1'bx;
        controller.clear = 1'bx;
        controller.sampled = 1'bx;
        controller.dout = 'x;
        controller.dvalid = 1'bx;
    endtask

    always @(powered) begin
        lose_controller_state();
        if (powered === 1'b0) begin
            force controller.decided_p = 'x;
            force controller.decided_n = 'x;
        end else begin
            release controller.decided_p;
            release controller.decided_n;
        end
    end

endmodule
