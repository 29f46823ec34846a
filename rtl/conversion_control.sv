`timescale 1ps / 1ps

// Conversion control of one channel. A rising edge of hit, or of trigger for a
// forced conversion, sets a start flop clocked by that edge, which opens the
// soft reset, connects the range units and holds the servo without waiting
// for the clock. The 250 MHz domain picks
// the start up through a two-flop synchroniser, times the integration window,
// counts clock cycles while the integrator discharges until the end comparator
// falls, then latches the code and clears the integrator before going idle.
// The range is latched only while the start flops are held clear and drives
// both the feedback units and the discharge source, so a range write takes
// effect at the next conversion.
module conversion_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic       trigger,
    input  logic       above,
    input  logic       range,
    input  logic [5:0] int_cycles,
    output logic       soft_rst,
    output logic       hard_rst,
    output logic       connect,
    output logic       hold,
    output logic       discharge,
    output logic       acquire,
    output logic       range_latched,
    output logic [7:0] code,
    output logic       valid,
    output logic       overflow,
    output logic       pileup,
    output logic       busy
);

    localparam int HARD_RESET_CYCLES = 8;
    localparam int RELEASE_CYCLES    = 16;
    localparam int QUIET_CYCLES      = 64;
    localparam int ACQUIRE_CYCLES    = 16;
    localparam int SYNC_DEPTH        = 2;
    // A rising edge of hit counts as a new pulse only after hit has been low
    // this long, so noise on a slow trailing edge is not taken for pile-up.
    localparam int HIT_LOW_CYCLES    = 4;

    typedef enum logic [2:0] {
        IDLE,
        INTEGRATE,
        DISCHARGE,
        CLEAR,
        RELEASE
    } state_t;

    state_t state;

    logic       reset_async;
    logic [1:0] reset_pipe;
    logic       reset_n;

    logic       armed;
    logic       start_edge;
    logic       launch;
    logic [1:0] launch_pipe;
    logic [1:0] hit_pipe;
    logic       hit_last;
    logic [1:0] above_pipe;
    logic       hit_sync;
    logic       hit_rise;
    logic [2:0] hit_low;
    logic       hit_new;
    logic       start;
    logic       above_sync;

    logic [5:0] cycles;
    logic [7:0] count;
    logic [6:0] quiet;
    logic [4:0] acquire_count;
    logic [SYNC_DEPTH-1:0] acquire_tail;
    logic       acquiring;
    logic       late_hit;
    logic       pileup_seen;
    logic       range_held;

    logic       soft_rst_q;
    logic       connect_q;
    logic       hold_q;
    logic       busy_q;

    // Reset: asynchronous assert, two-flop release. The inverter is an
    // always_comb block because it runs once at time zero, after the flops
    // wait on it, so a reset held low from power-up reaches them in Icarus
    // even with the clock stopped.
    always_comb reset_async = ~rst_n;

    always_ff @(posedge clk or posedge reset_async)
        if (reset_async) reset_pipe <= 2'b00;
        else             reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Asynchronous start. The start flop is clocked by a rising edge of hit
    // or of trigger and is held clear by armed, which the clock domain raises
    // only in idle, so edges during a conversion never reach it. Its output
    // is combined with registered outputs only, so the switches see no glitch
    // from a logic cone. The two inputs share one flop, because a flop for
    // each put a gate more between hit and the switches.
    assign start_edge = hit | trigger;

    always_ff @(posedge start_edge or negedge armed)
        if (!armed) launch <= 1'b0;
        else        launch <= 1'b1;

    // Synchronisers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            launch_pipe <= 2'b00;
            hit_pipe    <= 2'b00;
            hit_last    <= 1'b0;
            hit_low     <= '0;
            above_pipe  <= 2'b00;
        end else begin
            launch_pipe <= {launch_pipe[0], launch};
            hit_pipe    <= {hit_pipe[0], hit};
            hit_last    <= hit_pipe[1];
            above_pipe  <= {above_pipe[0], above};
            if (hit_pipe[1])                         hit_low <= '0;
            else if (hit_low < 3'(HIT_LOW_CYCLES))   hit_low <= hit_low + 3'd1;
        end

    assign start      = !acquiring && (launch_pipe[1] || hit_rise);
    assign hit_sync   = hit_pipe[1];
    assign hit_rise   = hit_pipe[1] & ~hit_last;
    assign hit_new    = hit_rise && hit_low >= 3'(HIT_LOW_CYCLES);
    assign above_sync = above_pipe[1];

    // Sequencer
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            armed       <= 1'b0;
            cycles      <= '0;
            count       <= '0;
            quiet       <= '0;
            late_hit    <= 1'b0;
            pileup_seen <= 1'b0;
            range_held  <= 1'b0;
            soft_rst_q  <= 1'b1;
            hard_rst    <= 1'b0;
            connect_q   <= 1'b0;
            hold_q      <= 1'b0;
            discharge   <= 1'b0;
            busy_q      <= 1'b0;
            code        <= '0;
            valid       <= 1'b0;
            overflow    <= 1'b0;
            pileup      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // Disarmed while the servo acquires, because the
                    // acquisition resistor is still across the unit Cf, and
                    // for one cycle to load a new range unless a start flop
                    // has already fired. The range register loads only while
                    // the start flops are held clear, so connect never
                    // changes between a hit and its start.
                    armed  <= !acquiring && (!armed || launch || range == range_held);
                    hold_q <= hit_sync;
                    if (!armed && !start) range_held <= range;

                    // A hit that rose while the start flop was still held
                    // clear (last cycles of release) is caught here by its
                    // synchronised edge. A pulse that rose during acquisition
                    // is not converted, because part of it is lost.
                    if (start) begin
                        state       <= INTEGRATE;
                        armed       <= 1'b0;
                        cycles      <= 6'd1;
                        pileup_seen <= 1'b0;
                        soft_rst_q  <= 1'b0;
                        connect_q   <= range_held;
                        hold_q      <= 1'b1;
                        busy_q      <= 1'b1;
                        valid       <= 1'b0;
                    end else if (acquiring && hit_sync) begin
                        // A pulse during acquisition, or one that reaches the
                        // synchroniser's output just after it, is dumped as
                        // in clear, so its charge does not reach the servo
                        state    <= CLEAR;
                        hard_rst <= 1'b1;
                        hold_q   <= 1'b1;
                        busy_q   <= 1'b1;
                        late_hit <= 1'b1;
                        quiet    <= '0;
                        cycles   <= 6'(HARD_RESET_CYCLES);
                    end
                end

                INTEGRATE: begin
                    // The hit and start synchronisers may resolve one cycle
                    // apart, so the first cycle is not watched for pile-up.
                    if (hit_new && cycles >= 6'd2) pileup_seen <= 1'b1;

                    if (cycles >= int_cycles) begin
                        state     <= DISCHARGE;
                        count     <= '0;
                        discharge <= 1'b1;
                    end else begin
                        cycles <= cycles + 6'd1;
                    end
                end

                DISCHARGE: begin
                    if (!above_sync || count == 8'd255) begin
                        state     <= CLEAR;
                        discharge <= 1'b0;
                        hard_rst  <= 1'b1;
                        cycles    <= 6'd1;
                        quiet     <= '0;
                        late_hit  <= hit_sync;
                        code      <= count;
                        valid     <= 1'b1;
                        overflow  <= (count == 8'd255);
                        pileup    <= pileup_seen | hit_new;
                    end else begin
                        count <= count + 8'd1;
                        if (hit_new) pileup_seen <= 1'b1;
                    end
                end

                CLEAR: begin
                    if (cycles < 6'(HARD_RESET_CYCLES)) cycles <= cycles + 6'd1;

                    if (hit_sync) begin
                        late_hit <= 1'b1;
                        quiet    <= '0;
                    end else if (quiet < 7'(QUIET_CYCLES)) begin
                        quiet <= quiet + 7'd1;
                    end

                    if (cycles >= 6'(HARD_RESET_CYCLES) && !hit_sync &&
                        (!late_hit || quiet >= 7'(QUIET_CYCLES))) begin
                        state      <= RELEASE;
                        hard_rst   <= 1'b0;
                        soft_rst_q <= 1'b1;
                        connect_q  <= 1'b0;
                        cycles     <= 6'd1;
                    end
                end

                RELEASE: begin
                    // A pulse here would be taken by the servo as baseline,
                    // so it sends the integrator back into hard reset.
                    if (hit_sync) begin
                        state    <= CLEAR;
                        hard_rst <= 1'b1;
                        late_hit <= 1'b1;
                        quiet    <= '0;
                        cycles   <= 6'(HARD_RESET_CYCLES);
                    end else if (cycles >= 6'(RELEASE_CYCLES)) begin
                        state  <= IDLE;
                        armed  <= 1'b1;
                        hold_q <= 1'b0;
                        busy_q <= 1'b0;
                    end else begin
                        cycles <= cycles + 6'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // Power-up acquisition. The logic stays disarmed until acquire has been
    // low for the synchroniser's depth, so that a hit in the last cycles of
    // acquisition is seen as one.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            acquire       <= 1'b1;
            acquire_count <= '0;
            acquire_tail  <= '1;
        end else begin
            acquire_tail <= {acquire_tail[SYNC_DEPTH-2:0], acquire};
            if (acquire) begin
                acquire_count <= acquire_count + 5'd1;
                if (acquire_count == 5'(ACQUIRE_CYCLES - 1)) acquire <= 1'b0;
            end
        end

    assign acquiring = acquire | acquire_tail[SYNC_DEPTH-1];

    // Switch controls: a register, or a register and the start flop
    assign soft_rst = soft_rst_q & ~launch;
    assign connect  = connect_q | (launch & range_held);
    assign hold     = hold_q | launch;
    assign busy     = busy_q | launch;
    assign range_latched = range_held;

endmodule
