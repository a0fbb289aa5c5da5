// ------------------------------------------------------------------------------
// dll_control_tb.sv : self-checking bench of the DLL sequencing
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module dll_control_tb;

    localparam int PERIOD   = 4372;
    localparam int SETTLE   = 12;
    localparam int RELEASE  = 6;
    localparam int READINGS = 40;
    localparam int ENDS     = 32;

    reg  clk = 1'b0;
    reg  en = 1'b0;
    reg  lead = 1'b0;
    reg  p_active = 1'b0;
    reg  at_end = 1'b0;
    reg  near_end = 1'b0;
    reg  guard = 1'b0;
    wire coarse, preset, lock;
    int  failures = 0;

    dll_control dut (
        .clk(clk), .en(en), .lead(lead), .p_active(p_active), .at_end(at_end),
        .near_end(near_end), .coarse(coarse), .preset(preset), .lock(lock)
    );

    always #(PERIOD / 2) clk = !clk;

    // Inputs change away from the rising edge, as the sampler's do
    task automatic step(input bit lead_in, input bit active_in, input bit end_in, input int clocks = 1);
        repeat (clocks) begin
            @(negedge clk);
            lead = lead_in;
            p_active = active_in;
            at_end = end_in;
            near_end = end_in | guard;
            @(posedge clk);
            #1;
            if ((^{coarse, preset, lock}) === 1'bx) begin
                failures++;
                $display("FAIL %0t: unknown output coarse=%b preset=%b lock=%b", $time, coarse, preset, lock);
            end
        end
    endtask

    task automatic expect_state(input string what, input bit want_coarse, input bit want_preset, input bit want_lock);
        if ({coarse, preset, lock} !== {want_coarse, want_preset, want_lock}) begin
            failures++;
            $display("FAIL %0t: %s: coarse=%b preset=%b lock=%b, expected %b %b %b",
                     $time, what, coarse, preset, lock, want_coarse, want_preset, want_lock);
        end else begin
            $display("pass %0t: %s", $time, what);
        end
    endtask

    task automatic restart();
        @(negedge clk);
        en = 1'b0;
        lead = 1'b0;
        p_active = 1'b0;
        at_end = 1'b0;
        near_end = 1'b0;
        guard = 1'b0;
        #(PERIOD * 2);
        if ((^{coarse, preset, lock}) === 1'bx) begin
            failures++;
            $display("FAIL %0t: unknown output during reset", $time);
        end
        expect_state("reset holds the preset", 1'b0, 1'b1, 1'b0);
        @(negedge clk);
        en = 1'b1;
    endtask

    // Clocks without P until the settling time from EN has passed
    task automatic settle();
        step(1'b0, 1'b0, 1'b0, SETTLE);
    endtask

    initial begin

        // Reset
        restart();

        // With P from the first clock, the choice waits twelve clocks from EN
        // (the first of them passes inside restart)
        step(1'b0, 1'b1, 1'b0, SETTLE - 2);
        expect_state("no choice within eleven clocks of EN", 1'b0, 1'b1, 1'b0);
        step(1'b0, 1'b1, 1'b0);
        expect_state("lag at the twelfth clock puts the step in", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("no release one clock after the choice", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("release two clocks after the choice", 1'b1, 1'b0, 1'b0);

        // Step chosen after four active clocks, release after six, once settled
        restart();
        settle();
        step(1'b0, 1'b0, 1'b0, 3);
        expect_state("no release without P", 1'b0, 1'b1, 1'b0);
        step(1'b0, 1'b1, 1'b0, 3);
        expect_state("no choice after three active clocks", 1'b0, 1'b1, 1'b0);
        step(1'b0, 1'b1, 1'b0);
        expect_state("lag puts the step in, VCTL still held", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, RELEASE - 5);
        expect_state("no release after five active clocks", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("release after six active clocks", 1'b1, 1'b0, 1'b0);

        // Lock after 40 lead readings, not before
        step(1'b1, 1'b1, 1'b0, READINGS - 1);
        expect_state("no lock after 39 lead readings", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("lock after 40 lead readings", 1'b1, 1'b0, 1'b1);
        step(1'b1, 1'b1, 1'b0, 10);
        expect_state("lock held while leading", 1'b1, 1'b0, 1'b1);

        // A lag reading clears lock, 40 more leads restore it
        step(1'b0, 1'b1, 1'b0);
        expect_state("lag clears lock", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0, READINGS);
        expect_state("lock again after 40 leads", 1'b1, 1'b0, 1'b1);

        // VCTL at an end clears lock, 32 readings there retry with the other step
        step(1'b1, 1'b1, 1'b1);
        expect_state("range end clears lock", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b1, ENDS - 2);
        expect_state("no retry after 31 end readings", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b1);
        expect_state("retry after 32 end readings", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, 4);
        expect_state("retry flips the step out, VCTL still held", 1'b0, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, RELEASE - 4);
        expect_state("retry releases after six active clocks", 1'b0, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0, READINGS);
        expect_state("lock after the retry", 1'b0, 1'b0, 1'b1);

        // Two clocks without P clear lock and retry once P returns
        step(1'b1, 1'b0, 1'b0);
        expect_state("one clock without P keeps lock", 1'b0, 1'b0, 1'b1);
        step(1'b1, 1'b0, 1'b0);
        expect_state("two clocks without P clear lock", 1'b0, 1'b1, 1'b0);
        step(1'b1, 1'b0, 1'b0, 20);
        expect_state("no release while the tone is lost", 1'b0, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, 4);
        expect_state("tone back: retry flips the step in", 1'b1, 1'b1, 1'b0);

        // P lost during the hold restarts the count but never flips the step twice
        step(1'b1, 1'b1, 1'b0, RELEASE - 5);
        step(1'b1, 1'b0, 1'b0);
        expect_state("P lost during the hold keeps the preset", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, RELEASE - 1);
        expect_state("no release after five clocks with P back", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("release with the step chosen once", 1'b1, 1'b0, 1'b0);

        // A stopped tone reads as lead, yet never locks
        step(1'b1, 1'b0, 1'b0, 70);
        expect_state("no lock without P", 1'b1, 1'b1, 1'b0);

        // After reset the first choice follows the sampler again: lead keeps the step out
        restart();
        settle();
        step(1'b1, 1'b1, 1'b0, RELEASE);
        expect_state("release on lead: step out", 1'b0, 1'b0, 1'b0);

        // Reset in the middle of a lock
        step(1'b1, 1'b1, 1'b0, READINGS);
        expect_state("lock from the second start", 1'b0, 1'b0, 1'b1);
        restart();
        expect_state("EN low drops lock at once", 1'b0, 1'b1, 1'b0);

        // One polarity reading lag is a window edge: the step stays out
        settle();
        step(1'b0, 1'b1, 1'b0, 2);
        step(1'b1, 1'b1, 1'b0);
        step(1'b0, 1'b1, 1'b0);
        expect_state("split reading keeps the step out", 1'b0, 1'b1, 1'b0);
        restart();
        settle();
        step(1'b1, 1'b1, 1'b0, 2);
        step(1'b0, 1'b1, 1'b0, 2);
        expect_state("two lag readings put the step in", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, RELEASE - 4 + 8);
        expect_state("lead after the choice leaves the step in", 1'b1, 1'b0, 1'b0);

        // Lead readings inside a guard band never raise lock, and 32 of them retry
        restart();
        settle();
        step(1'b1, 1'b1, 1'b0, RELEASE);
        expect_state("release for the guard band case", 1'b0, 1'b0, 1'b0);
        guard = 1'b1;
        step(1'b1, 1'b1, 1'b0, ENDS - 1);
        expect_state("no lock while in a guard band", 1'b0, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("retry after 32 readings in a guard band", 1'b0, 1'b1, 1'b0);
        guard = 1'b0;
        step(1'b1, 1'b1, 1'b0, 4);
        expect_state("guard retry flips the step in", 1'b1, 1'b1, 1'b0);
        step(1'b1, 1'b1, 1'b0, RELEASE - 4);
        expect_state("guard retry releases", 1'b1, 1'b0, 1'b0);

        // A guard band reading restarts the count of lead readings
        step(1'b1, 1'b1, 1'b0, READINGS - 1);
        guard = 1'b1;
        step(1'b1, 1'b1, 1'b0);
        guard = 1'b0;
        expect_state("guard band reading before the 40th keeps lock low", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0, READINGS - 1);
        expect_state("no lock 39 leads after the guard band", 1'b1, 1'b0, 1'b0);
        step(1'b1, 1'b1, 1'b0);
        expect_state("lock 40 leads after the guard band", 1'b1, 1'b0, 1'b1);

        // Once locked, the guard band alone keeps lock and never retries
        guard = 1'b1;
        step(1'b1, 1'b1, 1'b0, ENDS + 4);
        expect_state("lock held in a guard band", 1'b1, 1'b0, 1'b1);
        step(1'b1, 1'b1, 1'b1);
        expect_state("range end clears lock from a guard band", 1'b1, 1'b0, 1'b0);
        guard = 1'b0;

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "dll_control bench failed");
        $finish;
    end

endmodule
