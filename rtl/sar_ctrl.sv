`timescale 1ns/10ps

// Conversion controller of rutwake-sar. A 16-cycle frame samples for three
// periods and fires the comparator at the rising edge of cycles 3 to 12; each
// decision sets its own cross-coupled latch as soon as a comparator output rises,
// which moves the bottom plate at once and resets the comparator. A decision
// still missing at the next rising edge is forced to 0 through the same latch,
// so it can never set both sides, and the next bit then fires at the falling edge.
module sar_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       smp,
    output logic       cmp_clk,
    output logic [8:0] swp,
    output logic [8:0] swn,
    output logic       en,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       ready
);

    localparam int WAKE_CYCLES = 240;
    localparam int FIRST_FIRE = 3;
    localparam int PLATE_RESET = 14;

    // clock stopped at the input
    logic gated_clk_raw, gated_clk, reset_n;
    sg13g2_nor2b_1 clock_gate (.Y(gated_clk_raw), .A(pd), .B_N(clk));
    sg13g2_buf_8 clock_drive (.X(gated_clk), .A(gated_clk_raw));
    sg13g2_inv_4 reset_drive (.Y(reset_n), .A(pd));

    // power-down release
    logic release_meta, released;
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            release_meta <= 1'b0;
            released <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released <= release_meta;
        end
    end
    sg13g2_buf_2 enable_drive (.X(en), .A(released));

    // wake count
    logic [7:0] wake_count;
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_count <= '0;
            ready <= 1'b0;
        end else if (released && !ready) begin
            wake_count <= wake_count + 8'd1;
            ready <= wake_count == WAKE_CYCLES - 1;
        end
    end

    // frame count
    logic [3:0] cycle, next_cycle;
    assign next_cycle = ready ? cycle + 4'd1 : 4'd14;
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) cycle <= 4'd14;
        else cycle <= next_cycle;
    end

    // Sampling runs from the falling edge in cycle 15 to the falling edge in cycle 2.
    logic sample;
    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n) sample <= 1'b0;
        else sample <= ready && (cycle == 4'd15 || cycle <= 4'd1);
    end
    sg13g2_buf_4 sample_drive (.X(smp), .A(sample));

    // decision windows
    // window[10] marks cycle 13, the timeout of the last decision, so late is window shifted by one.
    logic [10:0] window;
    logic [9:0] late, done, decided_p, decided_n;
    logic pending, clear, sampled;
    assign late = window[10:1];
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            window <= '0;
            pending <= 1'b0;
            clear <= 1'b1;
            sampled <= 1'b0;
        end else begin
            for (int d = 0; d < 11; d++) window[d] <= ready && next_cycle == FIRST_FIRE + d;
            pending <= |(window[9:0] & ~done);
            clear <= !(ready && next_cycle >= FIRST_FIRE && next_cycle < PLATE_RESET);
            if (next_cycle == FIRST_FIRE) sampled <= 1'b1;
        end
    end

    // One buffer a side keeps the ten request gates off the comparator's outputs.
    logic decision_p, decision_n;
    sg13g2_buf_4 capture_p (.X(decision_p), .A(cmp_p));
    sg13g2_buf_4 capture_n (.X(decision_n), .A(cmp_n));

    logic [9:0] armed, request_p, request_n;
    assign armed = window[9:0] & {10{~pending | ~gated_clk}};
    assign request_p = armed & {10{decision_p}};
    assign request_n = (armed & {10{decision_n}}) | late;
    assign done = decided_p | decided_n;
    logic fire;
    assign fire = |(armed & ~done);
    sg13g2_buf_4 fire_drive (.X(cmp_clk), .A(fire));

    // Kit cells keep each bit's cross-coupled latch intact through synthesis.
    for (genvar d = 0; d < 10; d++) begin : bit_latch
        logic hold_p, hold_n;
        sg13g2_nor2_1 keep_p (.Y(hold_p), .A(request_p[d]), .B(decided_p[d]));
        sg13g2_nor2_1 keep_n (.Y(hold_n), .A(request_n[d]), .B(decided_n[d]));
        sg13g2_nor3_1 latch_p (.Y(decided_p[d]), .A(clear), .B(decided_n[d]), .C(hold_p));
        sg13g2_nor3_1 latch_n (.Y(decided_n[d]), .A(clear), .B(decided_p[d]), .C(hold_n));
    end

    // plate drive
    for (genvar d = 0; d < 9; d++) begin : plate_drive
        sg13g2_buf_2 drive_p (.X(swp[8 - d]), .A(decided_p[d]));
        sg13g2_buf_2 drive_n (.X(swn[8 - d]), .A(decided_n[d]));
    end

    // result
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            dout <= '0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= sampled && next_cycle == PLATE_RESET;
            if (next_cycle == PLATE_RESET) begin
                for (int d = 0; d < 10; d++) dout[9 - d] <= decided_p[d];
            end
        end
    end

endmodule
