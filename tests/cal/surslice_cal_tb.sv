// ---------------------------------------------------------------------------
// surslice_cal_tb.sv  self-checking testbench of the trim controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module surslice_cal_tb;

    localparam real PERIOD_NS   = 4.0;
    localparam int  DONE_LIMIT  = 40;
    localparam int  HOLD_CYCLES = 20;
    localparam real VFLOOR_V    = 0.8;
    localparam real SWING_V     = 0.4;

    // Trim of the slicer model. PATH and the calibration unit together lie a
    // tenth of a step below zero on both sides, so a comparator offset of s
    // steps puts the search's level 15.6 + s steps above code 0.
    localparam real STEP_HI_MV     = 4.0;
    localparam real STEP_LO_MV     = 3.6;
    localparam real CAL_UNIT_HI_MV =  0.68;
    localparam real CAL_UNIT_LO_MV =  0.62;
    localparam real PATH_HI_MV     = 0.28;
    localparam real PATH_LO_MV     = 0.26;
    localparam real CODE_SETTLE_NS = 2.0;

    // Noise of the noisy cases, eight steps rms, so that the decisions at
    // every trial code are close to random and the majority of three is
    // exercised on every bit. Their codes are checked against the search on
    // the decisions actually drawn.
    localparam real NOISY_MV = 32.0;

    // Comparator noise from the noise bench's .noise estimate, 227 to 307 uV
    // rms over tt, ss and ff in the last CI run (surslice, section 2.1,
    // comparator noise row); the worst corner is taken.
    localparam real ESTIMATE_MV = 0.307;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       q_hi;
    logic       q_lo;
    logic       dout;
    logic       cal;
    logic       done;
    logic [4:0] trim_hi;
    logic [4:0] trim_lo;
    logic [4:0] code_hi;
    logic [4:0] coden_hi;
    logic [4:0] code_lo;
    logic [4:0] coden_lo;
    real        din    = VFLOOR_V;
    real        vfloor = VFLOOR_V;

    int passed = 0;
    int failed = 0;
    int errors = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Controller and slicer model
    // -----------------------------------------------------------------------
    surslice_cal dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .Q_HI     (q_hi),
        .Q_LO     (q_lo),
        .CAL      (cal),
        .DONE     (done),
        .TRIM_HI  (trim_hi),
        .TRIM_LO  (trim_lo),
        .CODE_HI  (code_hi),
        .CODEN_HI (coden_hi),
        .CODE_LO  (code_lo),
        .CODEN_LO (coden_lo)
    );

    surslice_model_analog #(
        .STEP_HI_MV     (STEP_HI_MV),
        .STEP_LO_MV     (STEP_LO_MV),
        .CAL_UNIT_HI_MV (CAL_UNIT_HI_MV),
        .CAL_UNIT_LO_MV (CAL_UNIT_LO_MV),
        .PATH_HI_MV     (PATH_HI_MV),
        .PATH_LO_MV     (PATH_LO_MV),
        .CODE_SETTLE_NS (CODE_SETTLE_NS),
        .SEED           (11)
    ) model (
        .DIN      (din),
        .VFLOOR   (vfloor),
        .CLK      (clk),
        .CAL      (cal),
        .CODE_HI  (code_hi),
        .CODEN_HI (coden_hi),
        .CODE_LO  (code_lo),
        .CODEN_LO (coden_lo),
        .Q_HI     (q_hi),
        .Q_LO     (q_lo),
        .DOUT     (dout)
    );

    // -----------------------------------------------------------------------
    // Input stream
    // -----------------------------------------------------------------------
    // Precoded PRBS15 duobinary, present through calibration as in use. The
    // all-ones seed is avoided because its first 30 symbols hold one level
    // each.
    logic [14:0] prbs = 15'h4C3B;
    logic        precoded = 1'b0;

    always @(negedge clk) begin
        logic bit_now;
        logic previous;

        bit_now  = prbs[14];
        prbs     = {prbs[13:0], prbs[14] ^ prbs[13]};
        previous = precoded;
        precoded = previous ^ ~bit_now;
        din      = VFLOOR_V + (precoded ? SWING_V / 2.0 : 0.0) + (previous ? SWING_V / 2.0 : 0.0);
    end

    // -----------------------------------------------------------------------
    // Decisions of each comparator during calibration
    // -----------------------------------------------------------------------
    // The last three reliable decisions at each code, indexed by half steps
    // plus 31, are the votes a correct search takes there.
    logic [2:0] history_hi [63];
    logic [2:0] history_lo [63];
    int         count_hi [63];
    int         count_lo [63];

    task automatic clear_history();
        for (int index = 0; index < 63; index++) begin
            history_hi[index] = 3'b000;
            history_lo[index] = 3'b000;
            count_hi[index]   = 0;
            count_lo[index]   = 0;
        end
    endtask

    always begin
        @(model.comparator_hi.decisions);
        if (model.comparator_hi.last_cal === 1'b1 && model.comparator_hi.last_reliable) begin
            history_hi[model.comparator_hi.last_half_steps + 31] =
                {history_hi[model.comparator_hi.last_half_steps + 31][1:0], model.comparator_hi.last_value};
            count_hi[model.comparator_hi.last_half_steps + 31]++;
        end
    end

    always begin
        @(model.comparator_lo.decisions);
        if (model.comparator_lo.last_cal === 1'b1 && model.comparator_lo.last_reliable) begin
            history_lo[model.comparator_lo.last_half_steps + 31] =
                {history_lo[model.comparator_lo.last_half_steps + 31][1:0], model.comparator_lo.last_value};
            count_lo[model.comparator_lo.last_half_steps + 31]++;
        end
    end

    // -----------------------------------------------------------------------
    // Reference searches and checks
    // -----------------------------------------------------------------------
    function automatic int signed_trim(input logic [4:0] trim);
        return int'($signed(trim));
    endfunction

    // Data-mode trip point of a comparator at a search code.
    function automatic real trip_at(input real trip_mv, input real step_mv, input int code);
        return trip_mv - (code - 15.5) * step_mv;
    endfunction

    // Level of the search in codes: the decision in calibration is 0 at every
    // code up to it.
    function automatic real search_level(input real trip_mv, input real step_mv, input real cal_unit_mv,
                                         input real path_mv);
        return 15.5 + (trip_mv + cal_unit_mv - path_mv) / step_mv;
    endfunction

    // Largest code whose noiseless decision in calibration is 0, else code 0.
    function automatic int expected_code(input real trip_mv, input real step_mv, input real cal_unit_mv,
                                         input real path_mv);
        int result = 0;
        for (int code = 0; code <= 31; code++)
            if (path_mv - (trip_at(trip_mv, step_mv, code) + cal_unit_mv) <= 0.0) result = code;
        return result;
    endfunction

    // The search run on the comparator's own recorded decisions, by majority
    // of three at each trial code; -1 if a trial code lacks three.
    function automatic int voted_code(input bit high_side);
        int         code = 0;
        int         trial;
        int         count;
        logic [2:0] votes;

        for (int position = 4; position >= 0; position--) begin
            trial = code | (1 << position);
            count = high_side ? count_hi[2 * trial] : count_lo[2 * trial];
            votes = high_side ? history_hi[2 * trial] : history_lo[2 * trial];
            if (count < 3) return -1;
            if (!((votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]))) code = trial;
        end
        return code;
    endfunction

    function automatic string millivolts(input real value);
        return $sformatf("%s%0.3f", (value < 0.0) ? "-" : "+", (value < 0.0) ? -value : value);
    endfunction

    task automatic error(input string message);
        errors++;
        $display("    error: %s", message);
    endtask

    task automatic check_drive(input string side, input logic [4:0] trim, input logic [4:0] code,
                               input logic [4:0] coden);
        if (code !== (trim ^ 5'b10000) || coden !== ~code)
            error($sformatf("%s trim %0d drives C %b CN %b, expected C %b CN %b", side, signed_trim(trim),
                            code, coden, trim ^ 5'b10000, ~(trim ^ 5'b10000)));
    endtask

    wire [31:0] outputs = {cal, done, trim_hi, trim_lo, code_hi, coden_hi, code_lo, coden_lo};
    wire        outputs_known = !$isunknown(outputs);

    task automatic check_reset_state(input string when);
        if (!outputs_known)
            error($sformatf("unknown output %s: %b", when, outputs));
        else if (cal !== 1'b1 || done !== 1'b0 || trim_hi !== 5'd0 || trim_lo !== 5'd0 ||
                 code_hi !== 5'b10000 || coden_hi !== 5'b01111 || code_lo !== 5'b10000 ||
                 coden_lo !== 5'b01111)
            error($sformatf("%s: CAL %b DONE %b TRIM %0d/%0d C %b/%b, expected CAL 1 DONE 0 TRIM 0/0 C 10000/10000",
                            when, cal, done, signed_trim(trim_hi), signed_trim(trim_lo), code_hi, code_lo));
    endtask

    // The code must be the search on the decisions actually drawn. Without
    // noise, or with the level four sigma or more from a code boundary, it
    // must also be the reference's, and its data-mode trip point must lie in
    // the rounding window unless the search ran out of codes.
    task automatic check_result(input string side, input bit high_side, input real trip_mv, input real step_mv,
                                input real cal_unit_mv, input real path_mv, input real noise_mv,
                                input logic [4:0] trim);
        int  code     = signed_trim(trim) + 16;
        int  want     = expected_code(trip_mv, step_mv, cal_unit_mv, path_mv);
        int  voted    = voted_code(high_side);
        real level    = search_level(trip_mv, step_mv, cal_unit_mv, path_mv);
        real margin   = step_mv * ((level - $floor(level) < 0.5) ? level - $floor(level) : $ceil(level) - level);
        real residual = trip_at(trip_mv, step_mv, code);
        bit  end_code = (want == 0 && level < 0.0) || (want == 31 && level >= 32.0);

        if (voted < 0)
            error($sformatf("%s: fewer than three reliable decisions at a trial code", side));
        else if (code != voted)
            error($sformatf("%s ends on code %0d, the majority of its decisions gives %0d", side, code, voted));

        if (noise_mv == 0.0 || margin >= 4.0 * noise_mv) begin
            if (code != want)
                error($sformatf("%s ends on code %0d, search reference gives %0d", side, code, want));
            if (!end_code && (residual < path_mv - cal_unit_mv || residual >= path_mv - cal_unit_mv + step_mv))
                error($sformatf("%s trip point %s mV lies outside the rounding window", side, millivolts(residual)));
        end
    endtask

    int controller_edges = 0;
    always @(posedge dut.gated_clock) controller_edges++;

    // every sample after the first reset
    bit        checking = 0;
    bit [31:0] unknown_bits = '0;
    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        if (checking) begin
            for (int i = 0; i < 32; i++)
                if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
            if (!outputs_known)
                error($sformatf("unknown output %b", outputs));
            else begin
                if (cal !== ~done) error($sformatf("CAL %b with DONE %b", cal, done));
                check_drive("hi", trim_hi, code_hi, coden_hi);
                check_drive("lo", trim_lo, code_lo, coden_lo);
            end
        end
    end

    // -----------------------------------------------------------------------
    // One calibration
    // -----------------------------------------------------------------------
    task automatic run_case(input string name, input real hi_steps, input real lo_steps, input real noise_mv,
                            input real release_ns = 1.3, input int abort_after = 0);
        int          cycles;
        int          gated_edges;
        int          unreliable_before;
        int          flips_before;
        int          toggles;
        logic        last_dout;
        logic [31:0] held;
        real         trip_hi_mv;
        real         trip_lo_mv;

        errors = 0;
        unreliable_before = model.comparator_hi.unreliable + model.comparator_lo.unreliable;
        flips_before      = model.comparator_hi.flips + model.comparator_lo.flips;

        // reset lands mid-cycle, with the clock gated from the previous case
        @(negedge clk);
        #0.7;
        rst_n = 1'b0;
        #0.1;
        check_reset_state("in reset");
        checking = 1;

        trip_hi_mv = hi_steps * STEP_HI_MV;
        trip_lo_mv = lo_steps * STEP_LO_MV;
        model.comparator_hi.trip_mv  = trip_hi_mv;
        model.comparator_lo.trip_mv  = trip_lo_mv;
        model.comparator_hi.noise_mv = noise_mv;
        model.comparator_lo.noise_mv = noise_mv;
        clear_history();

        repeat (3) @(posedge clk);
        #(release_ns);
        check_reset_state("before release");

        // restart: release, let the search run a while, then reset again
        if (abort_after > 0) begin
            rst_n = 1'b1;
            repeat (abort_after) @(posedge clk);
            #(release_ns);
            rst_n = 1'b0;
            #0.1;
            check_reset_state("after reset during search");
            repeat (2) @(posedge clk);
            #(release_ns);
        end

        rst_n = 1'b1;

        // wait for DONE, counting rising edges from the release
        cycles = 0;
        while (cycles < 2 * DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #(PERIOD_NS / 4);
            if (done === 1'b1) break;
            if (cal !== 1'b1) error($sformatf("CAL low %0d cycles after release without DONE", cycles));
        end
        if (done !== 1'b1)
            error($sformatf("DONE not asserted within %0d cycles", 2 * DONE_LIMIT));
        else if (cycles > DONE_LIMIT)
            error($sformatf("DONE after %0d cycles, limit %0d", cycles, DONE_LIMIT));

        check_result("hi", 1'b1, trip_hi_mv, STEP_HI_MV, CAL_UNIT_HI_MV, PATH_HI_MV, noise_mv, trim_hi);
        check_result("lo", 1'b0, trip_lo_mv, STEP_LO_MV, CAL_UNIT_LO_MV, PATH_LO_MV, noise_mv, trim_lo);

        // data mode: the stream moves DOUT, the controller holds
        held        = outputs;
        gated_edges = controller_edges;
        toggles     = 0;
        last_dout   = dout;
        repeat (HOLD_CYCLES) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            if (dout !== last_dout) toggles++;
            last_dout = dout;
        end
        gated_edges = controller_edges - gated_edges;
        if (outputs !== held)
            error("outputs moved after DONE");
        if (gated_edges != 0)
            error($sformatf("%0d controller clock edges after DONE", gated_edges));
        if (toggles == 0)
            error("DOUT did not move with the stream after DONE");

        // the bench itself must have exercised stale and noisy decisions
        if (model.comparator_hi.unreliable + model.comparator_lo.unreliable - unreliable_before < 10)
            error("too few decisions taken across a code change");
        if (noise_mv >= NOISY_MV && model.comparator_hi.flips + model.comparator_lo.flips - flips_before < 8)
            error("fewer than 8 decisions turned by noise");

        if (errors == 0) passed++;
        else failed++;
        $display("%s %-10s hi %8s mV code %2d trip %8s mV   lo %8s mV code %2d trip %8s mV   done %0d cycles",
                 errors == 0 ? "pass" : "FAIL", name,
                 millivolts(trip_hi_mv), code_hi, millivolts(trip_at(trip_hi_mv, STEP_HI_MV, code_hi)),
                 millivolts(trip_lo_mv), code_lo, millivolts(trip_at(trip_lo_mv, STEP_LO_MV, code_lo)), cycles);
    endtask

    // -----------------------------------------------------------------------
    // Cases: name, offsets of HI and LO in their own steps, noise (mV rms),
    // release after the edge (ns), abort after
    // -----------------------------------------------------------------------
    initial begin
        // power-up reset, driven high first so that every simulator sees a falling edge
        #0.2;
        rst_n = 1'b1;
        #0.3;
        rst_n = 1'b0;
        #0.5;
        check_reset_state("at power-up reset");

        run_case("zero",        0.0,    0.0,   0.0);
        run_case("level5",      5.5,   -5.5,   0.0);
        run_case("plus5",       5.0,   -5.0,   0.0);
        run_case("minus5",     -5.0,    5.0,   0.0);
        run_case("full",       15.5,  -15.5,   0.0);
        run_case("fullb",     -15.5,   15.5,   0.0);
        run_case("edge15.9",   15.9,  -15.9,   0.0);
        run_case("edge16.1",   16.1,  -16.1,   0.0);
        run_case("over17",     17.0,  -17.0,   0.0);
        run_case("over40",    -40.0,   40.0,   0.0);
        run_case("frac0.3",     2.7,   -6.3,   0.0);
        run_case("frac0.5",     2.9,   -6.1,   0.0);
        run_case("frac0.9",     3.3,   -5.7,   0.0);
        run_case("frac0.3b",   -9.3,   11.7,   0.0);
        run_case("frac0.5b",   -9.1,   11.9,   0.0);
        run_case("frac0.9b",   -8.7,   12.3,   0.0);
        run_case("small0.3",   -0.3,    0.7,   0.0);
        run_case("small0.5",   -0.1,    0.9,   0.0);
        run_case("small0.9",    0.3,    1.3,   0.0);
        run_case("noisy5",      5.5,   -5.0,   NOISY_MV);
        run_case("noisy0.5",    2.9,   -6.1,   NOISY_MV);
        run_case("noisy0.9",  -12.7,    1.3,   NOISY_MV);
        run_case("noisy15",    15.5,  -15.5,   NOISY_MV);
        run_case("estimate",   -3.1,    7.9,   ESTIMATE_MV);
        run_case("late",        7.7,   -3.3,   0.0,   3.9);
        run_case("early",      -7.7,    3.3,   0.0,   0.1);
        run_case("restart",    12.3,  -12.7,   0.0,   1.3,  11);

        $display("unknown output bits after reset: %0d", $countones(unknown_bits));
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // guard against a hang
    initial begin
        #100us;
        $display("FAIL timeout   bench stopped at %0t", $time);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
