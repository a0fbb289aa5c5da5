// ------------------------------------------------------------------------------
// dll_control.sv : DLL release, coarse step, lock and retry sequencing
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module dll_control (
    input  wire clk,
    input  wire en,
    input  wire lead,
    input  wire p_active,
    input  wire at_end,
    output reg  coarse,
    output reg  preset,
    output reg  lock
);

    // Four bit clocks with P activity hold sixteen P edges
    localparam int RELEASE_CLOCKS = 4;
    localparam int LOCK_READINGS  = 64;
    localparam int END_READINGS   = 64;
    localparam int P_LOSS_CLOCKS  = 2;

    reg [2:0] active_count;
    reg [6:0] lead_count;
    reg [6:0] end_count;
    reg [1:0] idle_count;
    reg       released_before;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            coarse          <= 1'b0;
            preset          <= 1'b1;
            lock            <= 1'b0;
            active_count    <= '0;
            lead_count      <= '0;
            end_count       <= '0;
            idle_count      <= '0;
            released_before <= 1'b0;
        end else if (preset) begin

            // Waiting for P, VCTL held at its preset
            active_count <= p_active ? active_count + 1'b1 : '0;
            if (p_active && active_count == RELEASE_CLOCKS - 1) begin
                // Lag puts the step in at the first release, every retry flips it
                coarse          <= released_before ? !coarse : !lead;
                released_before <= 1'b1;
                preset          <= 1'b0;
                active_count    <= '0;
                lead_count      <= '0;
                end_count       <= '0;
                idle_count      <= '0;
            end

        end else begin

            // Tone lost: retry once P returns
            idle_count <= p_active ? '0 : idle_count + 1'b1;
            if (!p_active && idle_count == P_LOSS_CLOCKS - 1) begin
                lock   <= 1'b0;
                preset <= 1'b1;
            end else begin

                // Lock after a run of lead readings away from the range ends
                if (lead && !at_end) begin
                    if (lead_count == LOCK_READINGS - 1)
                        lock <= 1'b1;
                    else
                        lead_count <= lead_count + 1'b1;
                end else begin
                    lead_count <= '0;
                    lock       <= 1'b0;
                end

                // Stuck at a range end: retry with the other coarse choice
                if (at_end) begin
                    if (end_count == END_READINGS - 1) begin
                        lock   <= 1'b0;
                        preset <= 1'b1;
                    end else begin
                        end_count <= end_count + 1'b1;
                    end
                end else begin
                    end_count <= '0;
                end
            end
        end
    end

endmodule
