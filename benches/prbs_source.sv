// ------------------------------------------------------------------------------
// prbs_source.sv : top bench data, PRBS5 after LOCK
// ------------------------------------------------------------------------------
`timescale 1ps/1ps

module prbs_source (
    input  wire clk,
    input  wire lock,
    output reg  data,
    output reg  frame
);

    localparam int PRBS_BITS = 31;

    reg [4:0] state = 5'b11111;
    reg [5:0] sent = '0;
    reg       running = 1'b0;

    initial begin
        data  = 1'b0;
        frame = 1'b0;
    end

    // x^5 + x^3 + 1, stage 5 out, launched on the rising edge
    always @(posedge clk) begin
        if (!running) begin
            if (lock) begin
                running <= 1'b1;
                frame   <= 1'b1;
                data    <= state[4];
                state   <= {state[3:0], state[4] ^ state[2]};
                sent    <= 6'd1;
            end
        end else if (sent < PRBS_BITS) begin
            data  <= state[4];
            state <= {state[3:0], state[4] ^ state[2]};
            sent  <= sent + 1'b1;
        end else begin
            // All ones after the PRBS5 period, for power and efficiency
            frame <= 1'b0;
            data  <= 1'b1;
        end
    end

endmodule
