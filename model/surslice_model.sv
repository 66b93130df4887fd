// ---------------------------------------------------------------------------
// surslice_model.sv  real-number model of the slicer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// ===========================================================================
// Comparator with its trim, calibration switch and SR latch
// ===========================================================================
// The calibration unit sits on DINP, like the complement groups, so it
// raises the trip point, by CAL_UNIT_MV.
module surslice_model_comparator #(
    parameter real TRIP_MV        = 0.0,
    parameter real STEP_MV        = 4.0,
    parameter real CAL_UNIT_MV    =  0.67,
    parameter real PATH_MV        = 0.0,
    parameter real KICK_MV        = 0.0,
    parameter real DELAY_NS       = 0.6,
    parameter real REGEN_NS       = 0.05,
    parameter real OVERDRIVE_MV   = 10.0,
    parameter real NOISE_MV       = 0.0,
    parameter real CODE_SETTLE_NS = 1.0,
    parameter int  SEED           = 1
) (
    input  logic       CLK,
    input  logic       CAL,
    input  logic [4:0] CODE,
    input  logic [4:0] CODEN,
    input  real        DIN,
    input  real        TAP,
    output logic       Q
);

    // A decision that would take this long is never made within a clock phase.
    localparam real LONGEST_NS = 1000.0;

    // Testbenches may overwrite these between runs.
    real trip_mv  = TRIP_MV;
    real noise_mv = NOISE_MV;

    // decision record, read by testbenches
    int   decisions        = 0;
    int   unreliable       = 0;
    int   flips            = 0;
    int   late             = 0;
    int   last_half_steps  = 0;
    logic last_cal         = 1'b0;
    bit   last_reliable    = 1'b0;
    logic last_value       = 1'b0;

    real         last_change = 0.0;
    real         last_fall   = 0.0;
    int unsigned state;

    initial begin
        Q     = 1'b0;
        state = scramble(SEED);
    end

    // -----------------------------------------------------------------------
    // Seeded generator
    // -----------------------------------------------------------------------
    // Own generator rather than $random, so that Icarus and Verilator draw
    // the same sequence.
    function automatic int unsigned scramble(input int unsigned seed);
        int unsigned x = seed * 32'h9E3779B9 + 32'h7F4A7C15;
        x = (x ^ (x >> 16)) * 32'h85EBCA6B;
        x = (x ^ (x >> 13)) * 32'hC2B2AE35;
        x = x ^ (x >> 16);
        return (x == 0) ? 32'd1 : x;
    endfunction

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    // -----------------------------------------------------------------------
    // Decision
    // -----------------------------------------------------------------------
    // Written as a process with its own event control, because Verilator
    // takes a plain sensitivity list that only writes $realtime as logic to
    // be optimised away.
    always begin
        @(CAL, CODE, CODEN);
        last_change = $realtime;
    end

    always @(negedge CLK) last_fall = $realtime;

    // Function calls cost Icarus more than the arithmetic, so the decision
    // is written out in line.
    always @(posedge CLK) begin
        logic pins_known;
        int   half_steps;
        real  trip_point_mv;
        real  clean_mv;
        real  overdrive_mv;
        real  size_mv;
        real  first;
        real  second;
        real  resolve_ns;

        // trip point: units on DREF less units on DINP, each half a step, so
        // a pin pair that is not complementary is taken as it is
        pins_known    = ((^{CAL, CODE, CODEN}) !== 1'bx);
        half_steps    = int'(CODE) - int'(CODEN);
        trip_point_mv = trip_mv - 0.5 * half_steps * STEP_MV + ((CAL === 1'b1) ? CAL_UNIT_MV : 0.0);

        // The tap carries its kick while the clock is high. In calibration
        // the input is the tap through its own path, so both drop out.
        clean_mv     = ((CAL === 1'b1) ? PATH_MV : 1000.0 * (DIN - TAP) - KICK_MV) - trip_point_mv;
        overdrive_mv = clean_mv;

        // input noise, Box-Muller on two draws
        if (noise_mv > 0.0) begin
            state        = state ^ (state << 13);
            state        = state ^ (state >> 17);
            state        = state ^ (state << 5);
            first        = (real'(state) + 0.5) / 4294967296.0;
            state        = state ^ (state << 13);
            state        = state ^ (state >> 17);
            state        = state ^ (state << 5);
            second       = (real'(state) + 0.5) / 4294967296.0;
            overdrive_mv = clean_mv + noise_mv * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
            if ((overdrive_mv > 0.0) != (clean_mv > 0.0)) flips++;
        end

        // regeneration time
        size_mv    = (overdrive_mv < 0.0) ? -overdrive_mv : overdrive_mv;
        resolve_ns = LONGEST_NS;
        if (size_mv >= OVERDRIVE_MV)
            resolve_ns = DELAY_NS;
        else if (size_mv > 0.0)
            resolve_ns = DELAY_NS + REGEN_NS * $ln(OVERDRIVE_MV / size_mv);

        if (resolve_ns < LONGEST_NS)
            fork
                resolve($realtime, resolve_ns, overdrive_mv > 0.0, pins_known, half_steps, CAL);
            join_none
        else
            late++;
    end

    // A change of the code or of CAL shortly before the edge, or while the
    // decision is under way, leaves a random decision.
    task automatic resolve(input real edge_ns, input real resolve_ns, input logic value, input logic pins_known,
                           input int code_half_steps, input logic cal);
        bit reliable;

        #(resolve_ns);
        if (last_fall > edge_ns) begin
            late++;
            return;
        end

        reliable = pins_known && (last_change <= edge_ns - CODE_SETTLE_NS);
        if (!reliable) begin
            value = (uniform() >= 0.5);
            unreliable++;
        end

        Q               = value;
        last_half_steps = code_half_steps;
        last_cal        = cal;
        last_reliable   = reliable;
        last_value      = value;
        decisions++;
    endtask

endmodule


// ===========================================================================
// Slicer without its controller
// ===========================================================================
module surslice_model_analog #(
    parameter real PEAK_CHARGE_V_PER_NS = 0.25,
    parameter real PEAK_SETTLE_NS       = 1.0,
    parameter real PEAK_OFFSET_250_MV   = 0.0,
    parameter real PEAK_OFFSET_500_MV   = 0.0,
    parameter real PEAK_DROOP_MV_PER_US = 16.0,
    parameter real BUFFER_OFFSET_MV     = 0.0,
    parameter real TAP_HI_RATIO         = 0.75,
    parameter real TAP_LO_RATIO         = 0.25,
    parameter real TAP_NS               = 70.0,
    parameter real TAP_KICK_HI_MV       = 0.0,
    parameter real TAP_KICK_LO_MV       = 0.0,
    parameter real TRIP_HI_MV           = 0.0,
    parameter real TRIP_LO_MV           = 0.0,
    parameter real STEP_HI_MV           = 4.0,
    parameter real STEP_LO_MV           = 4.0,
    parameter real CAL_UNIT_HI_MV       =  0.67,
    parameter real CAL_UNIT_LO_MV       =  0.67,
    parameter real PATH_HI_MV           = 0.0,
    parameter real PATH_LO_MV           = 0.0,
    parameter real DELAY_NS             = 0.6,
    parameter real REGEN_NS             = 0.05,
    parameter real OVERDRIVE_MV         = 10.0,
    parameter real NOISE_MV             = 0.0,
    parameter int  SEED                 = 1,
    parameter real CODE_SETTLE_NS       = 1.0,
    parameter int  STEP_PS              = 100
) (
    input  real        DIN,
    input  real        VFLOOR,
    input  logic       CLK,
    input  logic       CAL,
    input  logic [4:0] CODE_HI,
    input  logic [4:0] CODEN_HI,
    input  logic [4:0] CODE_LO,
    input  logic [4:0] CODEN_LO,
    output logic       Q_HI,
    output logic       Q_LO,
    output logic       DOUT
);

    localparam real STEP_NS     = STEP_PS / 1000.0;
    localparam real BAND_V      = PEAK_CHARGE_V_PER_NS * PEAK_SETTLE_NS;
    localparam real CHARGE_V    = PEAK_CHARGE_V_PER_NS * STEP_NS;
    localparam real DROOP_V     = 1e-6 * PEAK_DROOP_MV_PER_US * STEP_NS;
    localparam real BUFFER_V    = 1e-3 * BUFFER_OFFSET_MV;
    localparam real OFFSET_V    = 1e-3 * (2.0 * PEAK_OFFSET_250_MV - PEAK_OFFSET_500_MV);
    localparam real OFFSET_RISE = 1e-3 * (PEAK_OFFSET_500_MV - PEAK_OFFSET_250_MV) / 0.25;

    real vpk;
    real vtop;
    real v75;
    real v25;

    // -----------------------------------------------------------------------
    // Peak detector
    // -----------------------------------------------------------------------
    // VPK less the input top is linear in VPK above the floor, through the
    // figures at 250 and 500 mV of swing (OFFSET_V at the floor, OFFSET_RISE
    // per volt). While DIN plus that offset lies above VPK, VPK slews at the
    // charge rate down to the settling band and then settles as a first-order
    // system. Below it, VPK droops.
    function automatic real peak_step(input real peak, input real target, input real settle_keep);
        real gap = target - peak;
        real slew_ns;

        if (gap <= 0.0) return (peak - DROOP_V < target) ? target : peak - DROOP_V;
        if (gap >= BAND_V + CHARGE_V) return peak + CHARGE_V;
        if (gap <= BAND_V) return target - gap * settle_keep;
        slew_ns = (gap - BAND_V) / PEAK_CHARGE_V_PER_NS;
        return target - BAND_V * $exp((slew_ns - STEP_NS) / PEAK_SETTLE_NS);
    endfunction

    // -----------------------------------------------------------------------
    // Continuous states
    // -----------------------------------------------------------------------
    // Each step is exact for DIN held over the step. Icarus spends most of
    // a long run here, so the step is kept to a few operations. The steps
    // fall half a step off the grid, so that no clock edge shares a time
    // with an update of the taps.
    initial begin
        real settle_keep;
        real tap_gain;
        real span;

        settle_keep = $exp(-STEP_NS / PEAK_SETTLE_NS);
        tap_gain    = 1.0 - $exp(-STEP_NS / TAP_NS);

        // at rest on the floor, which is driven at time zero
        #0;
        vpk  = VFLOOR;
        vtop = VFLOOR + BUFFER_V;
        v75  = VFLOOR;
        v25  = VFLOOR;

        #(STEP_NS / 2.0);
        forever begin
            #(STEP_NS);
            vpk  = peak_step(vpk, DIN + OFFSET_V + OFFSET_RISE * (vpk - VFLOOR), settle_keep);
            vtop = vpk + BUFFER_V;
            span = vtop - VFLOOR;
            v75  = v75 + tap_gain * (VFLOOR + TAP_HI_RATIO * span - v75);
            v25  = v25 + tap_gain * (VFLOOR + TAP_LO_RATIO * span - v25);
        end
    end

    // -----------------------------------------------------------------------
    // Comparators and output gate
    // -----------------------------------------------------------------------
    surslice_model_comparator #(
        .TRIP_MV        (TRIP_HI_MV),
        .STEP_MV        (STEP_HI_MV),
        .CAL_UNIT_MV    (CAL_UNIT_HI_MV),
        .PATH_MV        (PATH_HI_MV),
        .KICK_MV        (TAP_KICK_HI_MV),
        .DELAY_NS       (DELAY_NS),
        .REGEN_NS       (REGEN_NS),
        .OVERDRIVE_MV   (OVERDRIVE_MV),
        .NOISE_MV       (NOISE_MV),
        .CODE_SETTLE_NS (CODE_SETTLE_NS),
        .SEED           (SEED)
    ) comparator_hi (
        .CLK   (CLK),
        .CAL   (CAL),
        .CODE  (CODE_HI),
        .CODEN (CODEN_HI),
        .DIN   (DIN),
        .TAP   (v75),
        .Q     (Q_HI)
    );

    surslice_model_comparator #(
        .TRIP_MV        (TRIP_LO_MV),
        .STEP_MV        (STEP_LO_MV),
        .CAL_UNIT_MV    (CAL_UNIT_LO_MV),
        .PATH_MV        (PATH_LO_MV),
        .KICK_MV        (TAP_KICK_LO_MV),
        .DELAY_NS       (DELAY_NS),
        .REGEN_NS       (REGEN_NS),
        .OVERDRIVE_MV   (OVERDRIVE_MV),
        .NOISE_MV       (NOISE_MV),
        .CODE_SETTLE_NS (CODE_SETTLE_NS),
        .SEED           (SEED + 1)
    ) comparator_lo (
        .CLK   (CLK),
        .CAL   (CAL),
        .CODE  (CODE_LO),
        .CODEN (CODEN_LO),
        .DIN   (DIN),
        .TAP   (v25),
        .Q     (Q_LO)
    );

    // output gate and retiming flip-flop
    always_ff @(posedge CLK) DOUT <= Q_HI | ~Q_LO;

endmodule


// ===========================================================================
// Slicer with the trim controller
// ===========================================================================
module surslice_model #(
    parameter real PEAK_CHARGE_V_PER_NS = 0.25,
    parameter real PEAK_SETTLE_NS       = 1.0,
    parameter real PEAK_OFFSET_250_MV   = 0.0,
    parameter real PEAK_OFFSET_500_MV   = 0.0,
    parameter real PEAK_DROOP_MV_PER_US = 16.0,
    parameter real BUFFER_OFFSET_MV     = 0.0,
    parameter real TAP_HI_RATIO         = 0.75,
    parameter real TAP_LO_RATIO         = 0.25,
    parameter real TAP_NS               = 70.0,
    parameter real TAP_KICK_HI_MV       = 0.0,
    parameter real TAP_KICK_LO_MV       = 0.0,
    parameter real TRIP_HI_MV           = 0.0,
    parameter real TRIP_LO_MV           = 0.0,
    parameter real STEP_HI_MV           = 4.0,
    parameter real STEP_LO_MV           = 4.0,
    parameter real CAL_UNIT_HI_MV       =  0.67,
    parameter real CAL_UNIT_LO_MV       =  0.67,
    parameter real PATH_HI_MV           = 0.0,
    parameter real PATH_LO_MV           = 0.0,
    parameter real DELAY_NS             = 0.6,
    parameter real REGEN_NS             = 0.05,
    parameter real OVERDRIVE_MV         = 10.0,
    parameter real NOISE_MV             = 0.0,
    parameter int  SEED                 = 1,
    parameter real CODE_SETTLE_NS       = 1.0,
    parameter int  STEP_PS              = 100
) (
    input  real        DIN,
    input  real        VFLOOR,
    input  logic       CLK,
    input  logic       RST_N,
    output logic       DOUT,
    output logic       DONE,
    output logic [4:0] TRIM_HI,
    output logic [4:0] TRIM_LO
);

    logic       q_hi;
    logic       q_lo;
    logic       cal;
    logic [4:0] code_hi;
    logic [4:0] coden_hi;
    logic [4:0] code_lo;
    logic [4:0] coden_lo;

    surslice_model_analog #(
        .PEAK_CHARGE_V_PER_NS (PEAK_CHARGE_V_PER_NS),
        .PEAK_SETTLE_NS       (PEAK_SETTLE_NS),
        .PEAK_OFFSET_250_MV   (PEAK_OFFSET_250_MV),
        .PEAK_OFFSET_500_MV   (PEAK_OFFSET_500_MV),
        .PEAK_DROOP_MV_PER_US (PEAK_DROOP_MV_PER_US),
        .BUFFER_OFFSET_MV     (BUFFER_OFFSET_MV),
        .TAP_HI_RATIO         (TAP_HI_RATIO),
        .TAP_LO_RATIO         (TAP_LO_RATIO),
        .TAP_NS               (TAP_NS),
        .TAP_KICK_HI_MV       (TAP_KICK_HI_MV),
        .TAP_KICK_LO_MV       (TAP_KICK_LO_MV),
        .TRIP_HI_MV           (TRIP_HI_MV),
        .TRIP_LO_MV           (TRIP_LO_MV),
        .STEP_HI_MV           (STEP_HI_MV),
        .STEP_LO_MV           (STEP_LO_MV),
        .CAL_UNIT_HI_MV       (CAL_UNIT_HI_MV),
        .CAL_UNIT_LO_MV       (CAL_UNIT_LO_MV),
        .PATH_HI_MV           (PATH_HI_MV),
        .PATH_LO_MV           (PATH_LO_MV),
        .DELAY_NS             (DELAY_NS),
        .REGEN_NS             (REGEN_NS),
        .OVERDRIVE_MV         (OVERDRIVE_MV),
        .NOISE_MV             (NOISE_MV),
        .SEED                 (SEED),
        .CODE_SETTLE_NS       (CODE_SETTLE_NS),
        .STEP_PS              (STEP_PS)
    ) analog (
        .DIN      (DIN),
        .VFLOOR   (VFLOOR),
        .CLK      (CLK),
        .CAL      (cal),
        .CODE_HI  (code_hi),
        .CODEN_HI (coden_hi),
        .CODE_LO  (code_lo),
        .CODEN_LO (coden_lo),
        .Q_HI     (q_hi),
        .Q_LO     (q_lo),
        .DOUT     (DOUT)
    );

    surslice_cal controller (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .Q_HI     (q_hi),
        .Q_LO     (q_lo),
        .CAL      (cal),
        .DONE     (DONE),
        .TRIM_HI  (TRIM_HI),
        .TRIM_LO  (TRIM_LO),
        .CODE_HI  (code_hi),
        .CODEN_HI (coden_hi),
        .CODE_LO  (code_lo),
        .CODEN_LO (coden_lo)
    );

endmodule
