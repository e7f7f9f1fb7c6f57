module ctrl_window #(
    parameter int LENGTH = 32
) (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic [7:0] gray,
    input  logic       restart,
    output logic       done,
    output logic [7:0] count
);

    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] ticks;
    logic [7:0] start;
    logic [4:0] timer;
    logic       finished;

    // gray to binary
    always_comb
        for (int i = 0; i < 8; i++)
            ticks[i] = ^(gray_sync >> i);

    // A window that ends on the edge on which a restart is asked for has counted the
    // state before it, so its flag is dropped in the cycle in which the window restarts.
    assign done = finished && !restart;

    // window edges on the falling reference edge
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            start     <= '0;
            timer     <= '0;
            finished  <= 1'b0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            finished  <= 1'b0;
            if (restart) begin
                start <= ticks;
                timer <= '0;
            end else if (timer == 5'(LENGTH - 1)) begin
                start    <= ticks;
                timer    <= '0;
                finished <= 1'b1;
                count    <= ticks - start;
            end else begin
                timer <= timer + 5'd1;
            end
        end
    end

endmodule
