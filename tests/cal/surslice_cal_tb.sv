// ---------------------------------------------------------------------------
// surslice_cal_tb.sv  self-checking testbench of the trim controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module surslice_cal_tb;

    localparam int  STEP_UV     = 4000;
    localparam real PERIOD_NS   = 4.0;
    localparam int  DONE_LIMIT  = 40;
    localparam int  HOLD_CYCLES = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       q_hi;
    logic       q_lo;
    logic       cal;
    logic       done;
    logic [4:0] trim_hi;
    logic [4:0] trim_lo;
    logic [3:0] er_hi;
    logic [3:0] ei_hi;
    logic [3:0] er_lo;
    logic [3:0] ei_lo;

    int   offset_hi_uv = 0;
    int   offset_lo_uv = 0;
    logic disturb = 1'b0;
    logic scramble = 1'b0;

    int passed = 0;
    int failed = 0;
    int errors = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Controller and comparators
    // -----------------------------------------------------------------------
    surslice_cal dut (
        .CLK     (clk),
        .RST_N   (rst_n),
        .Q_HI    (q_hi),
        .Q_LO    (q_lo),
        .CAL     (cal),
        .DONE    (done),
        .TRIM_HI (trim_hi),
        .TRIM_LO (trim_lo),
        .ER_HI   (er_hi),
        .EI_HI   (ei_hi),
        .ER_LO   (er_lo),
        .EI_LO   (ei_lo)
    );

    comparator_model #(.STEP_UV(STEP_UV), .SEED(11)) comparator_hi (
        .clk       (clk),
        .cal       (cal),
        .trim      (trim_hi),
        .units_ref (er_hi),
        .units_inp (ei_hi),
        .offset_uv (offset_hi_uv),
        .disturb   (disturb),
        .scramble  (scramble),
        .q         (q_hi)
    );

    comparator_model #(.STEP_UV(STEP_UV), .SEED(23)) comparator_lo (
        .clk       (clk),
        .cal       (cal),
        .trim      (trim_lo),
        .units_ref (er_lo),
        .units_inp (ei_lo),
        .offset_uv (offset_lo_uv),
        .disturb   (disturb),
        .scramble  (scramble),
        .q         (q_lo)
    );

    // -----------------------------------------------------------------------
    // Reference search and checks
    // -----------------------------------------------------------------------
    function automatic int signed_trim(input logic [4:0] trim);
        return int'($signed(trim));
    endfunction

    function automatic int applied_of(input int trim);
        return (trim < -15) ? -15 : trim;
    endfunction

    // Largest trim whose decision is 0 with the half unit in, else the bottom code.
    function automatic int expected_trim(input int offset_uv);
        int result = -16;
        for (int trim = -16; trim <= 15; trim++)
            if (offset_uv + applied_of(trim) * STEP_UV - STEP_UV / 2 <= 0) result = trim;
        return result;
    endfunction

    function automatic string millivolts(input int microvolts);
        return $sformatf("%s%0.3f", microvolts < 0 ? "-" : "+", (microvolts < 0 ? -microvolts : microvolts) / 1000.0);
    endfunction

    task automatic error(input string message);
        errors++;
        $display("    error: %s", message);
    endtask

    task automatic check_drive(input string side, input logic [4:0] trim, input logic [3:0] units_ref,
                               input logic [3:0] units_inp);
        int value = signed_trim(trim);
        int magnitude = (value < -15) ? 15 : (value < 0 ? -value : value);
        logic [3:0] want_ref = (value > 0) ? magnitude[3:0] : 4'd0;
        logic [3:0] want_inp = (value < 0) ? magnitude[3:0] : 4'd0;
        if (units_ref !== want_ref || units_inp !== want_inp)
            error($sformatf("%s trim %0d drives ER %b EI %b, expected ER %b EI %b", side, value,
                            units_ref, units_inp, want_ref, want_inp));
    endtask

    wire [27:0] outputs = {cal, done, trim_hi, trim_lo, er_hi, ei_hi, er_lo, ei_lo};
    wire        outputs_known = !$isunknown(outputs);

    task automatic check_reset_state(input string when);
        if (!outputs_known)
            error($sformatf("unknown output %s: %b", when, outputs));
        else if (cal !== 1'b1 || done !== 1'b0 || trim_hi !== 5'd0 || trim_lo !== 5'd0 ||
                 er_hi !== 4'd0 || ei_hi !== 4'd0 || er_lo !== 4'd0 || ei_lo !== 4'd0)
            error($sformatf("%s: CAL %b DONE %b TRIM %0d/%0d, expected CAL 1 DONE 0 TRIM 0/0", when, cal,
                            done, signed_trim(trim_hi), signed_trim(trim_lo)));
    endtask

    task automatic check_result(input string side, input int offset_uv, input logic [4:0] trim);
        int value = signed_trim(trim);
        int want = expected_trim(offset_uv);
        int residual = offset_uv + applied_of(value) * STEP_UV;
        bit end_code = (want == 15) || (want <= -15);
        if (residual > STEP_UV / 2 || residual < -STEP_UV / 2) begin
            if (!end_code)
                error($sformatf("%s residual %s mV exceeds half a step", side, millivolts(residual)));
            else if (applied_of(value) != applied_of(want))
                error($sformatf("%s ends on trim %0d, expected end code %0d", side, value, want));
        end
        if (value != want)
            error($sformatf("%s ends on trim %0d, search reference gives %0d", side, value, want));
    endtask

    int controller_edges = 0;
    always @(posedge dut.gated_clock) controller_edges++;

    // every sample after the first reset
    bit        checking = 0;
    bit [27:0] unknown_bits = '0;
    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        if (checking) begin
            for (int i = 0; i < 28; i++)
                if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;
            if (!outputs_known)
                error($sformatf("unknown output %b", outputs));
            else begin
                if (cal !== ~done) error($sformatf("CAL %b with DONE %b", cal, done));
                check_drive("hi", trim_hi, er_hi, ei_hi);
                check_drive("lo", trim_lo, er_lo, ei_lo);
            end
        end
    end

    // -----------------------------------------------------------------------
    // One calibration
    // -----------------------------------------------------------------------
    task automatic run_case(input string name, input real hi_steps, input real lo_steps, input bit noisy,
                            input real release_ns = 1.3, input int abort_after = 0);
        int  cycles;
        int  gated_edges;
        int  stale_before;
        int  flips_before;
        logic [27:0] held;

        errors = 0;
        stale_before = comparator_hi.stale_edges + comparator_lo.stale_edges;
        flips_before = comparator_hi.flips + comparator_lo.flips;

        // reset lands mid-cycle, with the clock gated from the previous case
        @(negedge clk);
        #0.7;
        rst_n = 1'b0;
        #0.1;
        check_reset_state("in reset");
        checking = 1;

        offset_hi_uv = $rtoi(hi_steps * STEP_UV + (hi_steps < 0 ? -0.5 : 0.5));
        offset_lo_uv = $rtoi(lo_steps * STEP_UV + (lo_steps < 0 ? -0.5 : 0.5));
        disturb = noisy;
        scramble = 1'b0;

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

        check_result("hi", offset_hi_uv, trim_hi);
        check_result("lo", offset_lo_uv, trim_lo);

        // data mode: decisions toggle at random, the clock is gated
        scramble = 1'b1;
        held = outputs;
        gated_edges = controller_edges;
        repeat (HOLD_CYCLES) @(posedge clk);
        #(PERIOD_NS / 4);
        gated_edges = controller_edges - gated_edges;
        if (outputs !== held)
            error("outputs moved after DONE");
        if (gated_edges != 0)
            error($sformatf("%0d controller clock edges after DONE", gated_edges));

        // the bench itself must have exercised stale and disturbed decisions
        if (comparator_hi.stale_edges + comparator_lo.stale_edges - stale_before < 10)
            error("too few code changes seen by the comparator models");
        if (noisy && comparator_hi.flips + comparator_lo.flips - flips_before < 8)
            error("fewer than 8 disturbed decisions");

        if (errors == 0) passed++;
        else failed++;
        $display("%s %-10s hi %8s mV trim %3d residual %8s mV   lo %8s mV trim %3d residual %8s mV   done %0d cycles",
                 errors == 0 ? "pass" : "FAIL", name,
                 millivolts(offset_hi_uv), signed_trim(trim_hi),
                 millivolts(offset_hi_uv + applied_of(signed_trim(trim_hi)) * STEP_UV),
                 millivolts(offset_lo_uv), signed_trim(trim_lo),
                 millivolts(offset_lo_uv + applied_of(signed_trim(trim_lo)) * STEP_UV), cycles);
    endtask

    // -----------------------------------------------------------------------
    // Cases: name, offsets of HI and LO in steps, disturbed, release after the edge (ns), abort after
    // -----------------------------------------------------------------------
    initial begin
        // power-up reset, driven high first so that every simulator sees a falling edge
        #0.2;
        rst_n = 1'b1;
        #0.3;
        rst_n = 1'b0;
        #0.5;
        check_reset_state("at power-up reset");

        run_case("zero",        0.0,    0.0,     0);
        run_case("plus5",       5.0,   -5.0,     0);
        run_case("minus5",     -5.0,    5.0,     0);
        run_case("plus15",     15.0,  -15.0,     0);
        run_case("minus15",   -15.0,   15.0,     0);
        run_case("edge15.4",   15.4,  -15.4,     0);
        run_case("edge15.6",   15.6,  -15.6,     0);
        run_case("over17",     17.0,  -17.0,     0);
        run_case("over40",    -40.0,   40.0,     0);
        run_case("frac0.3",     2.3,   -6.7,     0);
        run_case("frac0.5",     2.5,   -6.5,     0);
        run_case("frac0.9",     2.9,   -6.1,     0);
        run_case("frac0.3b",   -9.7,   11.3,     0);
        run_case("frac0.5b",   -9.5,   11.5,     0);
        run_case("frac0.9b",   -9.1,   11.9,     0);
        run_case("small0.3",    0.3,   -0.3,     0);
        run_case("small0.5",    0.5,   -0.5,     0);
        run_case("small0.9",    0.9,   -0.9,     0);
        run_case("noisy5",      5.0,   -5.0,     1);
        run_case("noisy0.5",    2.5,   -6.5,     1);
        run_case("noisy0.9",  -13.1,    0.9,     1);
        run_case("noisy15",    15.0,  -15.0,     1);
        run_case("late",        7.7,   -3.3,     0,   3.9);
        run_case("early",      -7.7,    3.3,     0,   0.1);
        run_case("restart",    12.3,  -12.7,     0,   1.3,  11);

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
