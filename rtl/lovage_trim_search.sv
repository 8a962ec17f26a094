module lovage_trim_search (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic [3:0]  dout,
    output logic        done,
    output logic        cal,
    output logic        ce,
    output logic [15:0] trim
);

    localparam int AMPLIFIERS = 4;
    localparam logic [3:0] MSB = 4'b1000;

    // one-hot bit under trial, zero once the last bit is decided
    logic [3:0] trial;
    logic       busy;

    // every cycle that the search requests is a calibration cycle
    assign cal = ce;

    always_ff @(posedge clk) begin
        if (rst) begin
            trim  <= {AMPLIFIERS{MSB}};
            trial <= MSB;
            busy  <= 1'b0;
            ce    <= 1'b0;
            done  <= 1'b0;
        end else if (!busy) begin
            if (start) begin
                trim  <= {AMPLIFIERS{MSB}};
                trial <= MSB;
                busy  <= 1'b1;
                ce    <= 1'b1;
                done  <= 1'b0;
            end
        end else if (ce) begin
            // the calibration cycle starts on this edge, and trim holds until it ends
            ce <= 1'b0;
        end else begin
            // keep the trial bit where dout = 1, then present the next one
            for (int amplifier = 0; amplifier < AMPLIFIERS; amplifier++)
                trim[4*amplifier +: 4] <= (dout[amplifier] ? trim[4*amplifier +: 4] : trim[4*amplifier +: 4] & ~trial)
                                          | (trial >> 1);
            trial <= trial >> 1;
            busy  <= !trial[0];
            ce    <= !trial[0];
            done  <= trial[0];
        end
    end

endmodule
