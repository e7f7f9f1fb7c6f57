module ctrl_counter (
    input  logic       fbk8,
    input  logic       rst_n,
    output logic [7:0] gray
);

    logic [7:0] ticks;
    logic [7:0] ticks_next;

    assign ticks_next = ticks + 8'd1;

    // the rising fbk8 edge never toggles fbk, so in lock it lies a quarter
    // reference period from both reference edges
    always_ff @(posedge fbk8 or negedge rst_n) begin
        if (!rst_n) begin
            ticks <= '0;
            gray  <= '0;
        end else begin
            ticks <= ticks_next;
            gray  <= ticks_next ^ (ticks_next >> 1);
        end
    end

endmodule
