// Burst sequencer

module burst_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst_en,
    input  logic [2:0] settle,
    output logic       en_bias,
    output logic       en_bias_n,
    output logic       en_drv,
    output logic       en_drv_n,
    output logic       ready
);

    logic       clock_enable;
    logic [1:0] sync;
    logic       request;
    logic       active;
    logic       drive;
    logic [2:0] count;
    logic       settled;

    // Keep the gated clock's name in the netlist for testbenches
    (* keep *) logic gated_clk;

    // Gate the clock in idle
    // burst_en opens the gate ahead of the synchroniser, so a request is seen without a
    // free-running clock. The gate stays open until both stages have flushed, because ones
    // left behind a stopped clock would shorten the next wake.
    assign clock_enable = burst_en | sync[0] | sync[1] | active;

    burst_clock_gate clock_gate (
        .clk      (clk),
        .enable   (clock_enable),
        .gated_clk(gated_clk)
    );

    // Synchronise the request
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], burst_en};

    assign request = sync[1];

    // Count the settle time
    // The count enters the wake at 1, so drive rises settle edges after active does
    // (one edge for a settle of 0 or 1).
    assign settled = count >= settle;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            count <= 3'd0;
        else if (active && !drive && request)
            count <= (count == 3'd7) ? count : count + 3'd1;
        else
            count <= 3'd1;

    // Sequence the enables
    // On a falling request drive clears first and active one edge later.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            active <= 1'b0;
            drive  <= 1'b0;
        end else begin
            active <= request | drive;
            drive  <= request & (drive | (active & settled));
        end

    // Drive the outputs
    // en_bias follows burst_en without a clock, so the reference starts at once and a
    // request too short for the synchroniser leaves nothing on. The analog switches take
    // both polarities, and each has its own buffer.
    burst_output_buffer bias_buffer (
        .in (burst_en | active),
        .out(en_bias)
    );

    burst_output_buffer bias_n_buffer (
        .in (~(burst_en | active)),
        .out(en_bias_n)
    );

    burst_output_buffer drive_buffer (
        .in (drive),
        .out(en_drv)
    );

    burst_output_buffer drive_n_buffer (
        .in (~drive),
        .out(en_drv_n)
    );

    burst_output_buffer ready_buffer (
        .in (drive),
        .out(ready)
    );

endmodule
