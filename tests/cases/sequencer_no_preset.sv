module ctrl_sequencer;
    localparam int RETRY_SETTLE  = 16;
endmodule
