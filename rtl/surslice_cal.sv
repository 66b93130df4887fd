// ---------------------------------------------------------------------------
// surslice_cal.sv  comparator offset trim controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module surslice_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       Q_HI,
    input  logic       Q_LO,
    output logic       CAL,
    output logic       DONE,
    output logic [4:0] TRIM_HI,
    output logic [4:0] TRIM_LO,
    output logic [4:0] CODE_HI,
    output logic [4:0] CODEN_HI,
    output logic [4:0] CODE_LO,
    output logic [4:0] CODEN_LO
);

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        SEARCH,
        FINISHED
    } state_t;

    // Search codes are offset binary. Code 16 is half a step above zero trim
    // in data mode, and zero trim with the calibration unit in.
    localparam logic [4:0] CODE_ZERO = 5'b10000;

    logic       clock_enable;
    logic       gated_clock;
    logic [1:0] sync;
    state_t     state;
    logic [1:0] phase;
    logic [4:0] trial_bit;
    logic [1:0] votes_hi;
    logic [1:0] votes_lo;
    logic [4:0] code_hi;
    logic [4:0] code_lo;
    logic       cal_mode;
    logic       done;

    // -----------------------------------------------------------------------
    // Clock gate
    // -----------------------------------------------------------------------
    assign clock_enable = ~done;

    // Synthesis defines SURSLICE_CELLS to use the kit's latch gate, which the flow times as a clock gate.
`ifdef SURSLICE_CELLS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!CLK) enable_latched = clock_enable;
    end

    assign gated_clock = CLK & enable_latched;
`endif

    // -----------------------------------------------------------------------
    // Search helpers
    // -----------------------------------------------------------------------
    function automatic logic majority(input logic a, input logic b, input logic c);
        return (a & b) | (a & c) | (b & c);
    endfunction

    // A decision of 1 means the trial code is too high, so its bit is cleared.
    function automatic logic [4:0] next_code(input logic [4:0] code, input logic [4:0] bit_mask,
                                             input logic too_high);
        return (too_high ? (code & ~bit_mask) : code) | (bit_mask >> 1);
    endfunction

    // -----------------------------------------------------------------------
    // Sequencer and both searches
    // -----------------------------------------------------------------------
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            sync      <= 2'b00;
            state     <= WAIT;
            phase     <= 2'd0;
            trial_bit <= 5'b10000;
            votes_hi  <= 2'b00;
            votes_lo  <= 2'b00;
            code_hi   <= CODE_ZERO;
            code_lo   <= CODE_ZERO;
            cal_mode  <= 1'b1;
            done      <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            case (state)
                WAIT:
                    if (sync[1]) state <= SETTLE;

                SETTLE: begin
                    state <= SEARCH;
                    phase <= 2'd0;
                end

                // Q sampled in phase 0 holds the decision taken at the code change, so it is dropped.
                SEARCH: begin
                    phase <= phase + 2'd1;
                    case (phase)
                        2'd1: begin
                            votes_hi[0] <= Q_HI;
                            votes_lo[0] <= Q_LO;
                        end
                        2'd2: begin
                            votes_hi[1] <= Q_HI;
                            votes_lo[1] <= Q_LO;
                        end
                        2'd3: begin
                            code_hi   <= next_code(code_hi, trial_bit, majority(votes_hi[0], votes_hi[1], Q_HI));
                            code_lo   <= next_code(code_lo, trial_bit, majority(votes_lo[0], votes_lo[1], Q_LO));
                            trial_bit <= trial_bit >> 1;
                            if (trial_bit[0]) begin
                                state    <= FINISHED;
                                cal_mode <= 1'b0;
                                done     <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                default: ;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Array drive
    // -----------------------------------------------------------------------
    // Each code bit switches its group on DREF and its complement the group
    // on DINP, so no decoder sits between the search and the array.
    assign CAL      = cal_mode;
    assign DONE     = done;
    assign TRIM_HI  = code_hi ^ CODE_ZERO;
    assign TRIM_LO  = code_lo ^ CODE_ZERO;
    assign CODE_HI  = code_hi;
    assign CODEN_HI = ~code_hi;
    assign CODE_LO  = code_lo;
    assign CODEN_LO = ~code_lo;

endmodule
