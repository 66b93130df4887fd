// ---------------------------------------------------------------------------
// comparator_model.sv  trimmed comparator offset model for calibration
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator_model #(
    parameter int  STEP_UV  = 4000,
    parameter int  CAL_UV   = 1680,
    parameter real DELAY_NS = 0.6,
    parameter int  SEED     = 1
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim,
    input  logic [4:0] code,
    input  logic [4:0] coden,
    input  int         offset_uv,
    input  logic       disturb,
    input  logic       scramble,
    output logic       q
);

    integer seed = SEED;
    int     stable_edges = 0;
    int     flip_at = 0;
    int     flips = 0;
    int     stale_edges = 0;

    logic       cal_before;
    logic [4:0] trim_before;
    logic [4:0] code_before;
    logic [4:0] coden_before;
    logic       changed;
    logic       decision;

    initial q = 1'b0;

    // Units on DREF less units on DINP, each unit half a step. A pin pair
    // that is not complementary leaves both halves on or both off.
    function automatic int half_steps();
        int result = 0;
        for (int k = 0; k < 5; k++)
            result += (int'(code[k]) - int'(coden[k])) * (1 << k);
        return result;
    endfunction

    // The decision is taken with the drive present at the edge. It lands
    // DELAY_NS later, after the controller has updated its outputs, so an
    // edge that changed the drive can be recognised and answered at random.
    always @(posedge clk) begin
        cal_before   = cal;
        trim_before  = trim;
        code_before  = code;
        coden_before = coden;
        decision     = (offset_uv + half_steps() * STEP_UV / 2 - (cal ? CAL_UV : 0)) > 0;

        #(DELAY_NS);
        changed = (cal !== cal_before) || (trim !== trim_before) || (code !== code_before) ||
                  (coden !== coden_before);

        // one wrong decision among the first three after every change
        if (changed) begin
            stale_edges  = stale_edges + 1;
            stable_edges = 0;
            flip_at      = 1 + {$random(seed)} % 3;
        end else begin
            stable_edges = stable_edges + 1;
        end

        if (scramble || changed)
            q <= ($random(seed) % 2) != 0;
        else if (disturb && stable_edges == flip_at) begin
            q     <= ~decision;
            flips = flips + 1;
        end else
            q <= decision;
    end

endmodule
