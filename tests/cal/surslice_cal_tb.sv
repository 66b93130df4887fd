// ---------------------------------------------------------------------------
// surslice_cal_tb.sv  self-checking testbench of the trim controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module surslice_cal_tb;

    localparam int  STEP_UV     = 4000;
    localparam int  CAL_UV      = STEP_UV * 42 / 100;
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
    logic [4:0] code_hi;
    logic [4:0] coden_hi;
    logic [4:0] code_lo;
    logic [4:0] coden_lo;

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

    comparator_model #(.STEP_UV(STEP_UV), .CAL_UV(CAL_UV), .SEED(11)) comparator_hi (
        .clk       (clk),
        .cal       (cal),
        .trim      (trim_hi),
        .code      (code_hi),
        .coden     (coden_hi),
        .offset_uv (offset_hi_uv),
        .disturb   (disturb),
        .scramble  (scramble),
        .q         (q_hi)
    );

    comparator_model #(.STEP_UV(STEP_UV), .CAL_UV(CAL_UV), .SEED(23)) comparator_lo (
        .clk       (clk),
        .cal       (cal),
        .trim      (trim_lo),
        .code      (code_lo),
        .coden     (coden_lo),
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

    // Data-mode offset at a search code, half steps from the middle of the range.
    function automatic int residual_of(input int offset_uv, input int code);
        return offset_uv + (2 * code - 31) * STEP_UV / 2;
    endfunction

    // Largest code whose decision is 0 with the calibration unit in, else code 0.
    function automatic int expected_code(input int offset_uv);
        int result = 0;
        for (int code = 0; code <= 31; code++)
            if (residual_of(offset_uv, code) - CAL_UV <= 0) result = code;
        return result;
    endfunction

    function automatic string millivolts(input int microvolts);
        return $sformatf("%s%0.3f", microvolts < 0 ? "-" : "+", (microvolts < 0 ? -microvolts : microvolts) / 1000.0);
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

    task automatic check_result(input string side, input int offset_uv, input logic [4:0] trim);
        int code = signed_trim(trim) + 16;
        int want = expected_code(offset_uv);
        int residual = residual_of(offset_uv, code);
        bit end_code = (want == 0) || (want == 31);
        if (residual > STEP_UV / 2 || residual < -STEP_UV / 2) begin
            if (!end_code)
                error($sformatf("%s residual %s mV exceeds half a step", side, millivolts(residual)));
            else if (code != want)
                error($sformatf("%s ends on code %0d, expected end code %0d", side, code, want));
        end
        if (code != want)
            error($sformatf("%s ends on code %0d, search reference gives %0d", side, code, want));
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
    task automatic run_case(input string name, input real hi_steps, input real lo_steps, input bit noisy,
                            input real release_ns = 1.3, input int abort_after = 0);
        int  cycles;
        int  gated_edges;
        int  stale_before;
        int  flips_before;
        logic [31:0] held;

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
        $display("%s %-10s hi %8s mV code %2d residual %8s mV   lo %8s mV code %2d residual %8s mV   done %0d cycles",
                 errors == 0 ? "pass" : "FAIL", name,
                 millivolts(offset_hi_uv), code_hi, millivolts(residual_of(offset_hi_uv, code_hi)),
                 millivolts(offset_lo_uv), code_lo, millivolts(residual_of(offset_lo_uv, code_lo)), cycles);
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
        run_case("level5",      5.5,   -5.5,     0);
        run_case("plus5",       5.0,   -5.0,     0);
        run_case("minus5",     -5.0,    5.0,     0);
        run_case("full",       15.5,  -15.5,     0);
        run_case("fullb",     -15.5,   15.5,     0);
        run_case("edge15.9",   15.9,  -15.9,     0);
        run_case("edge16.1",   16.1,  -16.1,     0);
        run_case("over17",     17.0,  -17.0,     0);
        run_case("over40",    -40.0,   40.0,     0);
        run_case("frac0.3",     2.8,   -6.2,     0);
        run_case("frac0.5",     3.0,   -6.0,     0);
        run_case("frac0.9",     3.4,   -5.6,     0);
        run_case("frac0.3b",   -9.2,   11.8,     0);
        run_case("frac0.5b",   -9.0,   12.0,     0);
        run_case("frac0.9b",   -8.6,   12.4,     0);
        run_case("small0.3",   -0.2,    0.8,     0);
        run_case("small0.5",    0.0,    1.0,     0);
        run_case("small0.9",    0.4,    1.4,     0);
        run_case("noisy5",      5.5,   -5.0,     1);
        run_case("noisy0.5",    3.0,   -6.0,     1);
        run_case("noisy0.9",  -12.6,    1.4,     1);
        run_case("noisy15",    15.5,  -15.5,     1);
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
