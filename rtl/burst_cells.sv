// Sequencer kit cells

// Integrated clock gate
// Icarus takes the latch-and-AND, synthesis keeps the kit's cell so that no
// glitch can pass while the enable moves.
module burst_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule

// Output buffer
// Every output gets its own driver, so ready is a net apart from en_drv and the
// analog enables see a strong edge.
module burst_output_buffer (
    input  logic in,
    output logic out
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_4 cell (
        .A(in),
        .X(out)
    );
`else
    assign out = in;
`endif

endmodule
