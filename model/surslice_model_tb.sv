// ---------------------------------------------------------------------------
// surslice_model_tb.sv  stream testbench of the slicer model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module surslice_model_tb #(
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
);

    localparam real VFLOOR_V       = 0.8;
    localparam real TRANSITION_NS  = 1.0;
    localparam int  RAMP_POINTS    = 10;
    localparam real READ_BEFORE_NS = 0.1;
    localparam real RELEASE_NS     = 0.1;

    real        din    = VFLOOR_V;
    real        vfloor = VFLOOR_V;
    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       dout;
    logic       done;
    logic [4:0] trim_hi;
    logic [4:0] trim_lo;

    string stream_path;
    real   swing;
    real   rate;
    int    release_symbols;
    real   tsym_ns;
    real   levels[$];

    surslice_model #(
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
    ) model (
        .DIN     (din),
        .VFLOOR  (vfloor),
        .CLK     (clk),
        .RST_N   (rst_n),
        .DOUT    (dout),
        .DONE    (done),
        .TRIM_HI (trim_hi),
        .TRIM_LO (trim_lo)
    );

    // -----------------------------------------------------------------------
    // Arguments and stream file
    // -----------------------------------------------------------------------
    task automatic stop(input string message);
        $display("error: %s", message);
        $fatal(1, message);
    endtask

    function automatic string trimmed(input string text);
        int first = 0;
        int last  = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" ||
                                 text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // Plain decimal number, optionally with an exponent. The simulators'
    // own %f readers accept trailing text, each in its own way.
    function automatic bit is_number(input string text);
        int position = 0;
        int digits   = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;

        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    task automatic read_arguments();
        if (!$value$plusargs("stream=%s", stream_path)) stop("no +stream=FILE");
        if (!$value$plusargs("swing=%f", swing)) stop("no +swing=VOLTS");
        if (!$value$plusargs("rate=%f", rate)) stop("no +rate=HZ");
        if (!$value$plusargs("release=%d", release_symbols)) stop("no +release=SYMBOLS");
        if (!(swing > 0.0 && swing < 1.0)) stop($sformatf("swing %g V out of range", swing));
        if (!(rate > 0.0)) stop($sformatf("rate %g Hz out of range", rate));
        if (release_symbols < 0) stop($sformatf("release %0d symbols out of range", release_symbols));
        tsym_ns = 1e9 / rate;
        if (tsym_ns < 2.0 * TRANSITION_NS) stop($sformatf("rate %g Hz leaves no settled level", rate));
    endtask

    task automatic read_stream();
        int    handle;
        int    line_number = 0;
        string line;
        string text;
        real   level;

        handle = $fopen(stream_path, "r");
        if (handle == 0) stop($sformatf("cannot open stream %s", stream_path));
        while ($fgets(line, handle) > 0) begin
            line_number++;
            text = trimmed(line);
            if (text.len() == 0 || text[0] == "#") continue;
            if (!is_number(text) || $sscanf(text, "%f", level) != 1 || !(level >= 0.0 && level <= 1.0))
                stop($sformatf("%s line %0d: '%s' is no level from 0 to 1", stream_path, line_number, text));
            levels.push_back(level);
        end
        $fclose(handle);
        if (levels.size() == 0) stop($sformatf("%s holds no symbol", stream_path));
    endtask

    // -----------------------------------------------------------------------
    // Input, as the decks shape it
    // -----------------------------------------------------------------------
    task automatic drive_input();
        real previous = VFLOOR_V + swing * levels[0];
        real next;

        din = previous;
        for (int k = 0; k < levels.size(); k++) begin
            next = VFLOOR_V + swing * levels[k];
            if (next != previous)
                for (int point = 1; point <= RAMP_POINTS; point++) begin
                    #(k * tsym_ns + point * TRANSITION_NS / RAMP_POINTS - $realtime);
                    din = previous + (next - previous) * point / RAMP_POINTS;
                end
            previous = next;
        end
    endtask

    // -----------------------------------------------------------------------
    // Clock, reset and decisions
    // -----------------------------------------------------------------------
    initial begin
        real release_ns;
        real rise_ns;
        real din_at_edge;
        int  released_edges;
        int  done_cycle;

        released_edges = 0;
        done_cycle     = -1;
        read_arguments();
        read_stream();
        release_ns = release_symbols * tsym_ns + RELEASE_NS;

        fork
            drive_input();
            begin
                #(0.01);
                rst_n = 1'b0;
                #(release_ns - $realtime);
                rst_n = 1'b1;
            end
        join_none

        for (int k = 0; k < levels.size(); k++) begin
            rise_ns = (tsym_ns + TRANSITION_NS) / 2.0 + k * tsym_ns;
            #(rise_ns - $realtime);
            clk = 1'b1;
            din_at_edge = din;
            if (rise_ns > release_ns) released_edges++;

            #(rise_ns + tsym_ns / 2.0 - $realtime);
            clk = 1'b0;

            #(rise_ns + tsym_ns - READ_BEFORE_NS - $realtime);
            if (done === 1'b1 && done_cycle < 0 && released_edges > 0) done_cycle = released_edges;
            $display("edge %0d din %.6f hi %b lo %b dout %b done %b", k, din_at_edge, model.q_hi, model.q_lo,
                     dout, done);
        end

        $display("codes hi %0d lo %0d done_cycle %0d", int'($signed(trim_hi)) + 16, int'($signed(trim_lo)) + 16,
                 done_cycle);
        $display("end");
        $finish(0);
    end

endmodule
