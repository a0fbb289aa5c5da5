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
    input  wire near_end,
    output reg  coarse,
    output reg  preset,
    output reg  lock
);

    // Bit clocks from EN before the first coarse choice, whether or not P is
    // active yet. VCTL's preset follows the bias lines' start and still rises
    // for about 37 ns after EN at typical, and the line's delay moves with it,
    // about 105 ps over the last 9 ns (a scratch copy of the start bench at
    // 100 ps, schematic), so that a choice read any earlier can be wrong.
    localparam int SETTLE_CLOCKS  = 12;

    // Bit clocks with P activity before the coarse choice and the release
    localparam int CHOICE_CLOCKS  = 4;
    localparam int RELEASE_CLOCKS = 6;
    localparam int LOCK_READINGS  = 40;
    localparam int END_READINGS   = 32;
    localparam int P_LOSS_CLOCKS  = 2;

    reg [3:0] settle_count;
    reg [3:0] active_count;
    reg [6:0] lead_count;
    reg [6:0] end_count;
    reg [1:0] idle_count;
    reg       released_before;
    reg       last_lead;
    reg       chosen;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            coarse          <= 1'b0;
            preset          <= 1'b1;
            lock            <= 1'b0;
            settle_count    <= '0;
            active_count    <= '0;
            lead_count      <= '0;
            end_count       <= '0;
            idle_count      <= '0;
            released_before <= 1'b0;
            last_lead       <= 1'b0;
            chosen          <= 1'b0;
        end else if (preset) begin

            if (settle_count != SETTLE_CLOCKS - 1)
                settle_count <= settle_count + 1'b1;

            // Waiting for P, VCTL held at its preset. Before the choice the
            // count of clocks with P stops at the choice's clock, so that the
            // choice waits for the settling time as well.
            if (!p_active)
                active_count <= '0;
            else if (chosen || active_count != CHOICE_CLOCKS - 1)
                active_count <= active_count + 1'b1;
            last_lead <= lead;

            // X alternates its polarity every bit clock, so the choice reads
            // one clock of each. The step goes in only when both read lag,
            // because a split reading lies at a window edge where either
            // choice is in range. Every retry flips the step instead.
            if (p_active && active_count == CHOICE_CLOCKS - 1 && !chosen
                    && settle_count == SETTLE_CLOCKS - 1) begin
                coarse       <= released_before ? !coarse : !(lead || last_lead);
                chosen       <= 1'b1;
                active_count <= CHOICE_CLOCKS;
            end

            // Release two clocks after the choice, once the line has taken
            // the step. The detector holds A low and FA equal to FB while
            // PRESET is high, so the filters start the loop with no error.
            if (p_active && active_count == RELEASE_CLOCKS - 1) begin
                released_before <= 1'b1;
                chosen          <= 1'b0;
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

                // Lock after a run of lead readings clear of the guard bands
                // inside the range ends. Once locked, only a lag reading or
                // the range end itself clears it.
                if (!lock) begin
                    if (lead && !near_end) begin
                        if (lead_count == LOCK_READINGS - 1)
                            lock <= 1'b1;
                        else
                            lead_count <= lead_count + 1'b1;
                    end else begin
                        lead_count <= '0;
                    end
                end else if (!lead || at_end) begin
                    lead_count <= '0;
                    lock       <= 1'b0;
                end

                // Parked in a guard band before lock, or at a range end after
                // it: retry with the other coarse choice
                if (lock ? at_end : near_end) begin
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
