// Channel sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter logic [4:0] START = 5'd6
) (
    input  logic clk,
    input  logic por_n,
    output logic chopa,
    output logic chopb,
    output logic phi1,
    output logic phi2,
    output logic mod_en
);

    localparam logic [3:0] SETTLED = 4'd12;

    logic [1:0] sync;
    logic       run;
    logic [3:0] step;
    logic [4:0] count;
    logic [4:0] count_next;
    logic       settled;
    logic       chopa_rise, chopb_rise;
    logic       chopa_fall, chopb_fall;

    // Synchronize reset release
    always_ff @(posedge clk or negedge por_n)
        if (!por_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run        = sync[1];
    assign settled    = step == SETTLED;
    assign count_next = count + 5'd1;

    // Count cycles from release
    // The counter idles at START - 1, so cycle 0 after release holds START.
    always_ff @(posedge clk or negedge por_n)
        if (!por_n) begin
            step       <= 4'd0;
            count      <= START - 5'd1;
            phi1       <= 1'b0;
            phi2       <= 1'b0;
            mod_en     <= 1'b0;
            chopa_rise <= 1'b0;
            chopb_rise <= 1'b0;
        end else if (run) begin
            step       <= settled ? step : step + 4'd1;
            count      <= count_next;
            phi1       <= step < 4'd4;
            phi2       <= step < SETTLED;
            mod_en     <= settled;
            chopa_rise <= settled && !count_next[4];
            chopb_rise <= settled &&  count_next[4];
        end

    // Delay chop turn-on by half a cycle
    always_ff @(negedge clk or negedge por_n)
        if (!por_n) begin
            chopa_fall <= 1'b0;
            chopb_fall <= 1'b0;
        end else begin
            chopa_fall <= chopa_rise;
            chopb_fall <= chopb_rise;
        end

    assign chopa = chopa_rise & chopa_fall;
    assign chopb = chopb_rise & chopb_fall;

endmodule

// Co-simulation wrapper
// d_cosim maps ports in declaration order, MSB first, so the wrapper
// keeps one input vector {clk, por_n} and one output vector.
module sequencer_cosim #(
    parameter logic [4:0] START = 5'd6
) (
    input  logic [1:0] in,
    output logic [4:0] out
);

    sequencer #(.START(START)) core (
        .clk   (in[1]),
        .por_n (in[0]),
        .chopa (out[4]),
        .chopb (out[3]),
        .phi1  (out[2]),
        .phi2  (out[1]),
        .mod_en(out[0])
    );

endmodule
