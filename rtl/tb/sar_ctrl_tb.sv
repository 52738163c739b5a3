`timescale 1ns/1ps

module sar_ctrl_tb;

    localparam real HALF_NS = 3.125;
    localparam real PERIOD_NS = 6.25;
    localparam real SETTLE_NS = 0.1;
    localparam real CHECK_NS = 0.2;
    localparam real RESET_HOLD_NS = 37.0;
    localparam real SAME_NS = 0.0005;
    localparam int WAKE_CYCLES = 240;
    localparam int SYNCHRONIZER_CYCLES = 2;
    localparam real NEVER_NS = 100.0;
    localparam real QUICK_NS = 1.0;
    localparam real FREE_INPUT_V = 0.3;
    localparam int PRINTED_FAILURES = 40;

    logic clk = 0;
    logic pd = 1;
    real vinp, vinn, vcm;
    logic [9:0] dout;
    logic dvalid, ready;

    sar_adc_model #(.RESET_HOLD_NS(RESET_HOLD_NS)) dut (
        .clk(clk), .pd(pd), .vinp(vinp), .vinn(vinn),
        .dout(dout), .dvalid(dvalid), .ready(ready)
    );

    always #(HALF_NS) clk = ~clk;

    integer failures = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= PRINTED_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic bit same_time(input real a, input real b);
        return (a - b < SAME_NS) && (b - a < SAME_NS);
    endfunction

    // Every output the macro and the analog blocks see, after the clamps
    function automatic logic [32:0] outputs;
        return {dut.dout, dut.dvalid, dut.ready, dut.smp, dut.cmp_clk, dut.en, dut.swp, dut.swn};
    endfunction

    // unknown outputs after reset
    logic checking_unknowns = 0;
    logic [32:0] seen_unknown = '0;
    always @(posedge clk or negedge clk) begin
        #(CHECK_NS);
        if (checking_unknowns) begin
            logic [32:0] sample;
            sample = outputs();
            for (int index = 0; index < 33; index++) if ($isunknown(sample[index])) seen_unknown[index] = 1'b1;
        end
    end

    // reference frame count
    logic in_frames = 0;
    logic frame_valid = 0;
    integer ref_cycle = 0;
    real edge_time [16];
    real rise_time;
    always @(posedge clk) begin
        rise_time = $realtime;
        #(SETTLE_NS);
        if (ready !== 1'b1) begin
            in_frames = 0;
            frame_valid = 0;
        end else if (!in_frames) begin
            in_frames = 1;
            ref_cycle = 14;
        end else begin
            ref_cycle = (ref_cycle + 1) % 16;
        end
        edge_time[ref_cycle] = rise_time;
        if (in_frames && ref_cycle == 3) frame_valid = 1;
    end

    // event logs of one frame
    real fire_times [$];
    real fall_times [$];
    real decision_times [$];
    integer decision_sides [$];
    real snapshot_times [$];
    logic [8:0] snapshot_p [$];
    logic [8:0] snapshot_n [$];

    task automatic clear_logs;
        fire_times.delete();
        fall_times.delete();
        decision_times.delete();
        decision_sides.delete();
        snapshot_times.delete();
        snapshot_p.delete();
        snapshot_n.delete();
    endtask

    // A zero-width cmp_clk pulse is counted apart from the fires.
    integer runt_fires = 0;
    always @(posedge dut.cmp_clk) if (in_frames) fire_times.push_back($realtime);
    always @(negedge dut.cmp_clk) begin
        if (in_frames && fire_times.size() > 0 && fire_times[fire_times.size() - 1] == $realtime) begin
            void'(fire_times.pop_back());
            runt_fires = runt_fires + 1;
        end else if (in_frames) begin
            fall_times.push_back($realtime);
        end
    end
    always @(posedge dut.cmp_p) if (in_frames) begin decision_times.push_back($realtime); decision_sides.push_back(1); end
    always @(posedge dut.cmp_n) if (in_frames) begin decision_times.push_back($realtime); decision_sides.push_back(0); end

    // checks at every edge
    logic [9:0] last_dout = '0;
    always @(posedge clk) begin
        #(CHECK_NS);
        if (pd === 1'b1) begin
            if (outputs() !== '0) fail($sformatf("outputs %b not clamped low in power-down", outputs()));
        end else if (!in_frames) begin
            if (dut.smp !== 1'b0 || dut.cmp_clk !== 1'b0 || dut.swp !== '0 || dut.swn !== '0 || dvalid !== 1'b0 || dout !== '0)
                fail("activity before ready");
            last_dout = '0;
            clear_logs();
        end else begin
            if (dut.en !== 1'b1) fail("en low while converting");
            if (dut.smp !== (ref_cycle <= 2)) fail($sformatf("smp %b after the rising edge of cycle %0d", dut.smp, ref_cycle));
            if ((ref_cycle < 3 || ref_cycle > 12) && dut.cmp_clk !== 1'b0) fail($sformatf("cmp_clk high in cycle %0d", ref_cycle));
            if (ref_cycle >= 3 && ref_cycle <= 13) begin
                snapshot_times.push_back($realtime);
                snapshot_p.push_back(dut.swp);
                snapshot_n.push_back(dut.swn);
            end else if (dut.swp !== '0 || dut.swn !== '0) begin
                fail($sformatf("plates %b %b not at vref in cycle %0d", dut.swp, dut.swn, ref_cycle));
            end
            if (ref_cycle == 14 && frame_valid) begin
                if (dvalid !== 1'b1) fail("no dvalid at the rising edge of cycle 14");
                check_frame();
                last_dout = dout;
                clear_logs();
            end else begin
                if (dvalid !== 1'b0) fail($sformatf("dvalid high in cycle %0d", ref_cycle));
                if (dout !== last_dout) fail($sformatf("dout changed to %0d in cycle %0d", dout, ref_cycle));
            end
        end
    end

    always @(negedge clk) begin
        #(CHECK_NS);
        if (pd === 1'b1) begin
            if (outputs() !== '0) fail($sformatf("outputs %b not clamped low in power-down", outputs()));
        end else if (in_frames) begin
            if (dut.smp !== (ref_cycle == 15 || ref_cycle <= 1)) fail($sformatf("smp %b after the falling edge of cycle %0d", dut.smp, ref_cycle));
            if (ref_cycle >= 3 && ref_cycle <= 13) begin
                snapshot_times.push_back($realtime);
                snapshot_p.push_back(dut.swp);
                snapshot_n.push_back(dut.swn);
            end
        end
    end

    // One frame's decisions against its own event log
    logic [9:0] expected_code;
    integer forced_bits, racing_bits;
    task automatic check_frame;
        real fire, timeout, decided_at [10];
        logic bits [10];
        bit forced, racing, previous_forced, previous_racing;
        integer side;
        expected_code = 'x;
        if (fire_times.size() != 10 || fall_times.size() != 10) begin
            fail($sformatf("%0d comparator fires and %0d releases in a frame, where 10 belong", fire_times.size(), fall_times.size()));
            return;
        end
        previous_forced = 0;
        previous_racing = 0;
        for (int d = 0; d < 10; d++) begin
            fire = fire_times[d];
            timeout = edge_time[4 + d];

            // fire at the rising edge, or at the falling edge after a timeout
            if (d == 0 || (!previous_forced && !previous_racing)) begin
                if (!same_time(fire, edge_time[3 + d])) fail($sformatf("decision %0d fired at %0.3f, not at the rising edge of cycle %0d", d, fire, 3 + d));
            end else if (previous_forced) begin
                if (!same_time(fire, edge_time[3 + d] + HALF_NS)) fail($sformatf("decision %0d fired at %0.3f, not at the falling edge after a timeout", d, fire));
            end else if (!same_time(fire, edge_time[3 + d]) && !same_time(fire, edge_time[3 + d] + HALF_NS)) begin
                fail($sformatf("decision %0d fired at %0.3f, at neither edge of cycle %0d", d, fire, 3 + d));
            end

            // first comparator output of this fire
            side = -1;
            decided_at[d] = timeout;
            foreach (decision_times[index]) begin
                if (side < 0 && decision_times[index] > fire + SAME_NS && decision_times[index] < timeout + SAME_NS) begin
                    side = decision_sides[index];
                    decided_at[d] = decision_times[index];
                end
            end
            racing = side >= 0 && same_time(decided_at[d], timeout);
            forced = side < 0;
            if (racing) begin
                bits[d] = dout[9 - d];
                racing_bits = racing_bits + 1;
            end else begin
                bits[d] = side == 1;
            end
            if (forced) forced_bits = forced_bits + 1;
            if (!same_time(fall_times[d], decided_at[d]) && !racing)
                fail($sformatf("cmp_clk of decision %0d fell at %0.3f, not at its decision at %0.3f", d, fall_times[d], decided_at[d]));
            previous_forced = forced;
            previous_racing = racing;
        end
        for (int d = 0; d < 10; d++) expected_code[9 - d] = bits[d];
        if (dout !== expected_code) fail($sformatf("dout %b where the decisions give %b", dout, expected_code));

        // Each plate moves once, on its own side, from its decision on.
        foreach (snapshot_times[index]) begin
            for (int d = 0; d < 9; d++) begin
                logic [1:0] plates, wanted;
                logic [8:0] plates_p, plates_n;
                plates_p = snapshot_p[index];
                plates_n = snapshot_n[index];
                plates = {plates_p[8 - d], plates_n[8 - d]};
                wanted = snapshot_times[index] + SAME_NS < decided_at[d] ? 2'b00 : (bits[d] ? 2'b10 : 2'b01);
                if (plates !== wanted)
                    fail($sformatf("bit %0d plates p n %b at %0.3f where %b belong", 8 - d, plates, snapshot_times[index], wanted));
            end
        end
    endtask

    // decision overrides of the analog model
    real delay_ns [10];
    integer sign [10];
    task automatic set_overrides;
        for (int d = 0; d < 10; d++) begin
            dut.analog.override_delay_ns[d] = delay_ns[d];
            dut.analog.override_sign[d] = sign[d];
        end
    endtask

    task automatic clear_overrides;
        for (int d = 0; d < 10; d++) begin
            dut.analog.override_delay_ns[d] = -1.0;
            dut.analog.override_sign[d] = 0;
        end
    endtask

    // Called just after a dvalid; converts the next frame with the overrides given.
    task automatic convert(output logic [9:0] code);
        set_overrides();
        @(posedge dvalid);
        #(CHECK_NS + SETTLE_NS);
        code = dout;
        clear_overrides();
    endtask

    task automatic convert_free(output logic [9:0] code);
        @(posedge dvalid);
        #(CHECK_NS + SETTLE_NS);
        code = dout;
    endtask

    task automatic apply(input real vd);
        vinp = vcm + vd / 2;
        vinn = vcm - vd / 2;
    endtask

    // power-up after pd falls
    // A release while clk is high makes a rising edge of the gated clock at once, and the
    // synchroniser counts it, so en is timed in gated clock edges from the release.
    real gated_edges [$];
    real en_rise = 0;
    always @(posedge dut.controller.gated_clk) gated_edges.push_back($realtime);
    always @(posedge dut.en) en_rise = $realtime;

    task automatic check_wake(input real pd_fall);
        integer edges;
        real released_at;
        wait (dut.controller_reset === 1'b0 || $realtime > pd_fall + 10 * RESET_HOLD_NS);
        if (!(dut.controller_reset === 1'b0)) begin
            fail("controller reset never released");
            return;
        end
        released_at = $realtime;
        if (released_at < pd_fall + RESET_HOLD_NS - SAME_NS)
            fail($sformatf("controller reset released %0.3f ns after pd fell", released_at - pd_fall));
        edges = 0;
        while (dut.en !== 1'b1 && edges < 10) begin
            @(posedge clk);
            #(CHECK_NS);
            edges = edges + 1;
        end
        edges = 0;
        foreach (gated_edges[index]) if (gated_edges[index] > released_at - SAME_NS && gated_edges[index] < en_rise + SAME_NS) edges = edges + 1;
        if (dut.en !== 1'b1 || edges != SYNCHRONIZER_CYCLES) fail($sformatf("en rose %0d gated clock edges after reset release", edges));
        gated_edges.delete();
        edges = 0;
        while (ready !== 1'b1 && edges < 2 * WAKE_CYCLES) begin
            @(posedge clk);
            #(CHECK_NS);
            edges = edges + 1;
            if (ready !== 1'b1 && dut.en !== 1'b1) fail("en fell during the wake count");
        end
        if (edges != WAKE_CYCLES) fail($sformatf("ready rose %0d rising edges after en, where %0d belong", edges, WAKE_CYCLES));
    endtask

    // pd at a cycle of a frame, or as a pulse shorter than a period
    task automatic power_cycle(input integer at_cycle, input real pulse_ns, input logic [9:0] known_code, input logic [9:0] free_code);
        real pd_fall;
        logic [9:0] code;
        @(posedge dvalid);
        while (ref_cycle != at_cycle) @(negedge clk);
        #1.0 pd = 1;
        #(pulse_ns > 5 ? 5 : pulse_ns / 2);
        if (!$isunknown(dut.controller.wake_count) || !$isunknown(dut.controller.cycle) || !$isunknown(dut.controller.decided_p))
            fail("controller state kept without its supply");
        #(pulse_ns > 5 ? pulse_ns - 5 : pulse_ns / 2);
        pd = 0;
        pd_fall = $realtime;
        check_wake(pd_fall);

        // first conversions after wake-up
        @(posedge dvalid);
        for (int d = 0; d < 10; d++) begin
            delay_ns[d] = QUICK_NS;
            sign[d] = known_code[9 - d] ? 1 : -1;
        end
        convert(code);
        if (code !== known_code) fail($sformatf("first code after wake-up %b where %b was decided", code, known_code));
        convert_free(code);
        if (code > free_code + 1 || code + 1 < free_code) fail($sformatf("free code %0d after wake-up against %0d before", code, free_code));
    endtask

    integer forced_frames = 0, edge_frames = 0;

    initial begin
        logic [9:0] code, free_code, wanted;
        racing_bits = 0;
        forced_bits = 0;
        #1;
        vcm = dut.analog.vcm_v;
        apply(FREE_INPUT_V);
        checking_unknowns = 1;

        // wake from power-down
        #9 pd = 0;
        check_wake($realtime);
        @(posedge dvalid);
        convert_free(code);
        convert_free(free_code);
        if (code > free_code + 1 || code + 1 < free_code) fail($sformatf("free codes %0d and %0d at one input", code, free_code));

        // forced decision at each bit
        for (int forced = 0; forced < 10; forced++) begin
            for (int d = 0; d < 10; d++) begin
                delay_ns[d] = d == forced ? NEVER_NS : QUICK_NS;
                sign[d] = 1;
            end
            wanted = 10'h3ff & ~(10'h200 >> forced);
            convert(code);
            if (code !== wanted) fail($sformatf("forced decision %0d gave %b where %b belongs", forced, code, wanted));
            forced_frames = forced_frames + 1;
        end
        for (int d = 0; d < 10; d++) begin
            delay_ns[d] = NEVER_NS;
            sign[d] = 1;
        end
        convert(code);
        if (code !== 10'd0) fail($sformatf("every decision forced gave %b", code));

        // decisions just before, at and just after the timeout edge
        for (int late = 0; late < 10; late++) begin
            for (int offset = -1; offset <= 1; offset++) begin
                for (int d = 0; d < 10; d++) begin
                    delay_ns[d] = d == late ? PERIOD_NS + 0.01 * offset : QUICK_NS;
                    sign[d] = 1;
                end
                convert(code);
                if (offset < 0 && code !== 10'h3ff) fail($sformatf("decision %0d 10 ps before the timeout gave %b", late, code));
                if (offset > 0 && code !== (10'h3ff & ~(10'h200 >> late))) fail($sformatf("decision %0d 10 ps after the timeout gave %b", late, code));
                edge_frames = edge_frames + 1;
            end
        end

        // pd in the middle of a conversion, then a pd glitch
        power_cycle(7, 300.0, 10'b1010011001, free_code);
        power_cycle(9, 2.0, 10'b0101100110, free_code);
        power_cycle(4, 3.0, 10'b1111000011, free_code);

        #(PERIOD_NS);
        for (int index = 0; index < 33; index++) if (seen_unknown[index]) $display("unknown output bit %0d (dout 9..0, dvalid, ready, smp, cmp_clk, en, swp 8..0, swn 8..0 from the top)", 32 - index);
        $display("%0d frames with a forced decision, %0d with a decision near the timeout edge", forced_frames + 1, edge_frames);
        $display("%0d bits forced, %0d decided in the time step of their timeout edge", forced_bits, racing_bits);
        $display("%0d zero-width cmp_clk pulses", runt_fires);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

    initial begin
        #200000;
        fail("bench ran past 200 us");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $fatal(1, "sar_ctrl_tb: time limit");
    end

endmodule
