`timescale 1ns / 1ps

module lovage_senseamp_model (
    input  logic        clk,
    input  logic        ce,
    input  logic        cal,
    input  logic [15:0] trim,
    output logic [3:0]  dout
);

    // dout is unknown from just after the edge of a calibration cycle until sae, so a search that reads it
    // early reads x
    localparam real SETTLE = 0.5;
    localparam real SAE = 2.5;

    real pretrim_mv [0:3];
    real step_mv [0:3];
    bit  calibrating = 0;
    int  calibrations = 0;
    int  trim_changes = 0;

    initial dout = 'x;

    function automatic real offset_mv(int amplifier, int code);
        return pretrim_mv[amplifier] + step_mv[amplifier] * (code - 7.5);
    endfunction

    task automatic set_amplifier(int amplifier, real pretrim, real step);
        pretrim_mv[amplifier] = pretrim;
        step_mv[amplifier] = step;
    endtask

    // dout as at power-up
    task automatic forget();
        dout = 'x;
    endtask

    always @(posedge clk) begin
        calibrating = ce === 1'b1 && cal === 1'b1;
        if (calibrating) begin
            calibrations++;
            #SETTLE dout = 'x;
            #(SAE - SETTLE);
            for (int amplifier = 0; amplifier < 4; amplifier++) begin
                if ($isunknown(trim[4*amplifier +: 4]))
                    dout[amplifier] = 1'bx;
                else
                    dout[amplifier] = offset_mv(amplifier, trim[4*amplifier +: 4]) < 0.0;
            end
        end
    end

    // trim must hold from the edge that starts a calibration cycle to the edge that ends it
    always @(trim)
        if (calibrating)
            trim_changes++;

endmodule


module tb_lovage_trim_search;

    localparam real PERIOD = 10.0;
    localparam int SEARCH_CYCLES = 8;
    localparam int TIMEOUT_CYCLES = 40;
    localparam logic [3:0] RESET_CODE = 4'b1000;

    logic        clk = 0;
    logic        rst = 1;
    logic        start = 0;
    logic [3:0]  dout;
    logic        done;
    logic        cal;
    logic        ce;
    logic [15:0] trim;

    int cases = 0;
    int failures = 0;
    bit watching = 0;
    logic [18:0] unknown = '0;
    logic [18:0] outputs;
    int seed = 20260;

    lovage_trim_search search (.clk, .rst, .start, .dout, .done, .cal, .ce, .trim);
    lovage_senseamp_model model (.clk, .ce, .cal, .trim, .dout);

    assign outputs = {done, cal, ce, trim};

    always #(PERIOD / 2) clk = !clk;

    // every output bit that is ever x or z once the first reset edge has passed
    always @(negedge clk)
        if (watching)
            for (int index = 0; index < 19; index++)
                if ($isunknown(outputs[index]))
                    unknown[index] = 1'b1;

    function automatic int expected_code(int amplifier);
        int code = 0;
        for (int trial = 0; trial < 16; trial++)
            if (model.offset_mv(amplifier, trial) < 0.0)
                code = trial;
        return code;
    endfunction

    // zero crossing of the offset at code + fraction; fraction 1 puts the next code exactly on zero
    task automatic place(int amplifier, real code, real fraction, real step);
        model.set_amplifier(amplifier, step * (7.5 - code - fraction), step);
    endtask

    task automatic report(string name, string note);
        int expected [0:3];
        bit pass = note == "";
        for (int amplifier = 0; amplifier < 4; amplifier++) begin
            expected[amplifier] = expected_code(amplifier);
            if (trim[4*amplifier +: 4] !== expected[amplifier])
                pass = 0;
        end
        cases++;
        if (!pass)
            failures++;
        $write("case %0d %s: pretrim %0.2f %0.2f %0.2f %0.2f mV, step %0.2f %0.2f %0.2f %0.2f mV, ", cases, name,
               model.pretrim_mv[0], model.pretrim_mv[1], model.pretrim_mv[2], model.pretrim_mv[3],
               model.step_mv[0], model.step_mv[1], model.step_mv[2], model.step_mv[3]);
        $display("codes %0d %0d %0d %0d, expected %0d %0d %0d %0d%s, %s", trim[3:0], trim[7:4], trim[11:8], trim[15:12],
                 expected[0], expected[1], expected[2], expected[3], note, pass ? "pass" : "fail");
    endtask

    // a search from start to done: codes, cycle count, calibration count, trim held in calibration cycles
    // and done held with the codes afterwards
    task automatic search_case(string name, bit restart = 0, string note = "");
        int cycles = 0;
        int calibrations = model.calibrations;
        int changes = model.trim_changes;
        bit held = 1;
        logic [15:0] final_trim;

        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            if (restart && cycles == 3)
                start = 1;
            @(negedge clk) start = 0;
            cycles++;
        end

        if (done !== 1'b1)
            note = {note, "; no done"};
        else if (cycles != SEARCH_CYCLES)
            note = {note, $sformatf("; done after %0d cycles", cycles)};
        if (model.calibrations - calibrations != 4)
            note = {note, $sformatf("; %0d calibration cycles", model.calibrations - calibrations)};
        if (model.trim_changes != changes)
            note = {note, "; trim moved in a calibration cycle"};

        final_trim = trim;
        repeat (3) @(negedge clk)
            if (done !== 1'b1 || trim !== final_trim || ce !== 1'b0 || cal !== 1'b0)
                held = 0;
        if (!held)
            note = {note, "; not held after done"};
        report(name, note);
    endtask

    // reset part way through a search: every output takes its reset value at once, nothing resumes, and
    // the next search is whole
    task automatic reset_case(string name, int cycles_before_reset);
        string note = "";
        bit resumed = 0;

        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        repeat (cycles_before_reset - 1) @(negedge clk);
        rst = 1;
        model.forget();
        @(negedge clk) rst = 0;
        if (done !== 1'b0 || ce !== 1'b0 || cal !== 1'b0 || trim !== {4{RESET_CODE}})
            note = "; outputs not at their reset values";
        repeat (4) @(negedge clk)
            if (ce !== 1'b0 || done !== 1'b0)
                resumed = 1;
        if (resumed)
            note = {note, "; search resumed after reset"};
        search_case(name, 0, note);
    endtask

    initial begin
        real pretrim_draw;
        real step_draw;

        // power-up reset with dout unknown
        @(posedge clk);
        #1 watching = 1;
        @(negedge clk) rst = 0;

        // every code at every amplifier, with steps from 1.2 to 4 mV and both signs of pretrim
        for (int sweep = 0; sweep < 16; sweep++) begin
            place(0, sweep, 0.5, 1.2);
            place(1, (sweep + 5) % 16, 0.25, 2.3);
            place(2, (sweep + 10) % 16, 0.75, 3.4);
            place(3, (sweep + 15) % 16, 0.05, 4.0);
            search_case("sweep");
        end

        // ends of the range and offsets on a code
        place(0, -1, 0.5, 3.0);
        place(1, 20, 0.5, 3.0);
        place(2, -5, 0.5, 1.2);
        place(3, 17, 0.5, 4.0);
        search_case("out of range");
        place(0, 0, 1.0, 2.0);
        place(1, 14, 1.0, 2.0);
        place(2, 7, 1.0, 2.0);
        place(3, -1, 1.0, 2.0);
        search_case("zero on a code");
        place(0, 0, 0.001, 3.3);
        place(1, 15, 0.001, 3.3);
        place(2, 7, 0.999, 3.3);
        place(3, 8, 0.001, 3.3);
        search_case("close to a code");
        model.set_amplifier(0, 0.0, 2.5);
        model.set_amplifier(1, -1.25, 2.5);
        model.set_amplifier(2, 1.25, 2.5);
        model.set_amplifier(3, 0.01, 2.5);
        search_case("balanced");

        // random offsets, beyond the range at both ends
        for (int draw = 0; draw < 16; draw++) begin
            for (int amplifier = 0; amplifier < 4; amplifier++) begin
                pretrim_draw = ($random(seed) & 16'hffff) / 65535.0;
                step_draw = ($random(seed) & 16'hffff) / 65535.0;
                model.set_amplifier(amplifier, -36.0 + 72.0 * pretrim_draw, 1.2 + 2.8 * step_draw);
            end
            search_case("random");
        end

        place(0, 3, 0.5, 2.0);
        place(1, 12, 0.5, 2.0);
        place(2, 0, 0.5, 2.0);
        place(3, 15, 0.5, 2.0);
        search_case("start during search", 1);

        // reset in a cycle that presents a code, and in a calibration cycle
        place(0, 9, 0.5, 2.2);
        place(1, 6, 0.5, 2.2);
        place(2, 1, 0.5, 2.2);
        place(3, 14, 0.5, 2.2);
        reset_case("reset presenting", 3);
        place(0, 2, 0.5, 3.1);
        place(1, 11, 0.5, 3.1);
        place(2, 15, 0.5, 3.1);
        place(3, 0, 0.5, 3.1);
        reset_case("reset calibrating", 4);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
