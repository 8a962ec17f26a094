`timescale 1ns / 1ps

module lovage_trim_cosim (
    input  wire       clk,
    input  wire       rst,
    input  wire       start,
    input  wire       dout,
    output wire [3:0] trim
);

    wire        done;
    wire        cal;
    wire        ce;
    wire [15:0] codes;
    reg         calibrating = 1'b0;
    integer     log;

    // amplifiers 1 to 3 have no slice in the bench, so their dout is tied low
    lovage_trim_search search (
        .clk(clk), .rst(rst), .start(start), .dout({3'b000, dout}),
        .done(done), .cal(cal), .ce(ce), .trim(codes)
    );

    assign trim = codes[3:0];

    initial log = $fopen("search.txt", "w");

    // a cycle is a calibration cycle when ce and cal were high at its first edge, as the macro registers them;
    // its decision is the dout that the search samples on the edge that ends it
    always @(posedge clk) begin
        if (calibrating) begin
            $fdisplay(log, "decision %.4f %0d %b", $realtime, codes[3:0], dout);
            $fflush(log);
        end
        calibrating <= ce === 1'b1 && cal === 1'b1;
    end

    // done and the codes change on the same edge, so the code is read 1 ps later
    always @(posedge done) begin
        #0.001;
        $fdisplay(log, "done %.4f %0d", $realtime, codes[3:0]);
        $fflush(log);
    end

endmodule
