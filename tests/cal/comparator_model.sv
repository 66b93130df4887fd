// ---------------------------------------------------------------------------
// comparator_model.sv  trimmed comparator offset model for calibration
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator_model #(
    parameter int  STEP_UV  = 4000,
    parameter real DELAY_NS = 0.6,
    parameter int  SEED     = 1
) (
    input  logic       clk,
    input  logic       cal,
    input  logic [4:0] trim,
    input  logic [3:0] units_ref,
    input  logic [3:0] units_inp,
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
    logic [3:0] ref_before;
    logic [3:0] inp_before;
    logic       changed;
    logic       decision;

    initial q = 1'b0;

    function automatic int applied_trim();
        return int'(units_ref) - int'(units_inp);
    endfunction

    // The decision is taken with the drive present at the edge. It lands
    // DELAY_NS later, after the controller has updated its outputs, so an
    // edge that changed the drive can be recognised and answered at random.
    always @(posedge clk) begin
        cal_before  = cal;
        trim_before = trim;
        ref_before  = units_ref;
        inp_before  = units_inp;
        decision    = (offset_uv + applied_trim() * STEP_UV - (cal ? STEP_UV / 2 : 0)) > 0;

        #(DELAY_NS);
        changed = (cal !== cal_before) || (trim !== trim_before) || (units_ref !== ref_before) ||
                  (units_inp !== inp_before);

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
